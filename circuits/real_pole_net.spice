* First-order section network

.subckt real_pole_net IP IN OP ON VP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB GS GSB VDD VSS

* Every drawn resistor unit and switch is its own instance, so that LVS compares
* the layout unit by unit. A row of n units carries n - 1 extra pairs of heads
* (rzspec/w, 17.5 Ohm an end at 2 um), so its units are shortened to hold the total.
* Resistors up to 21 um are one straight unit, and longer ones are rows of units
* near 19 um, because Magic extracts a bent rppd as a broken device.

* input resistors, 2.09 kOhm plus the DAC's 500 Ohm
* 110 Ohm below the 2.2 kOhm of the ideal section, which wins back the loss of the
* low-Q input switch and the sense load, so the passband gain is 0 dB at tt
XRINP IP MIP VSS rppd w=2u l=15.93u b=0
XRINN IN MIN VSS rppd w=2u l=15.93u b=0

* feedback resistors, 2.7 kOhm
XRFP OP MFP VSS rppd w=2u l=20.63u b=0
XRFN ON MFN VSS rppd w=2u l=20.63u b=0

* GSM segments, 20.34 kOhm, for 405 kHz at the code that WCDMA picks
* eight 19.41 um units in place of one 157.2 um bar, 3.1 Ohm (0.015%) below it
* in ngspice at tt, from the 10 nm grid
XRGIP_1 MIP GIP_1 VSS rppd w=2u l=19.41u b=0
XRGIP_2 GIP_1 GIP_2 VSS rppd w=2u l=19.41u b=0
XRGIP_3 GIP_2 GIP_3 VSS rppd w=2u l=19.41u b=0
XRGIP_4 GIP_3 GIP_4 VSS rppd w=2u l=19.41u b=0
XRGIP_5 GIP_4 GIP_5 VSS rppd w=2u l=19.41u b=0
XRGIP_6 GIP_5 GIP_6 VSS rppd w=2u l=19.41u b=0
XRGIP_7 GIP_6 GIP_7 VSS rppd w=2u l=19.41u b=0
XRGIP_8 GIP_7 GIP VSS rppd w=2u l=19.41u b=0
XRGIN_1 MIN GIN_1 VSS rppd w=2u l=19.41u b=0
XRGIN_2 GIN_1 GIN_2 VSS rppd w=2u l=19.41u b=0
XRGIN_3 GIN_2 GIN_3 VSS rppd w=2u l=19.41u b=0
XRGIN_4 GIN_3 GIN_4 VSS rppd w=2u l=19.41u b=0
XRGIN_5 GIN_4 GIN_5 VSS rppd w=2u l=19.41u b=0
XRGIN_6 GIN_5 GIN_6 VSS rppd w=2u l=19.41u b=0
XRGIN_7 GIN_6 GIN_7 VSS rppd w=2u l=19.41u b=0
XRGIN_8 GIN_7 GIN VSS rppd w=2u l=19.41u b=0
XRGFP_1 MFP GFP_1 VSS rppd w=2u l=19.41u b=0
XRGFP_2 GFP_1 GFP_2 VSS rppd w=2u l=19.41u b=0
XRGFP_3 GFP_2 GFP_3 VSS rppd w=2u l=19.41u b=0
XRGFP_4 GFP_3 GFP_4 VSS rppd w=2u l=19.41u b=0
XRGFP_5 GFP_4 GFP_5 VSS rppd w=2u l=19.41u b=0
XRGFP_6 GFP_5 GFP_6 VSS rppd w=2u l=19.41u b=0
XRGFP_7 GFP_6 GFP_7 VSS rppd w=2u l=19.41u b=0
XRGFP_8 GFP_7 VN VSS rppd w=2u l=19.41u b=0
XRGFN_1 MFN GFN_1 VSS rppd w=2u l=19.41u b=0
XRGFN_2 GFN_1 GFN_2 VSS rppd w=2u l=19.41u b=0
XRGFN_3 GFN_2 GFN_3 VSS rppd w=2u l=19.41u b=0
XRGFN_4 GFN_3 GFN_4 VSS rppd w=2u l=19.41u b=0
XRGFN_5 GFN_4 GFN_5 VSS rppd w=2u l=19.41u b=0
XRGFN_6 GFN_5 GFN_6 VSS rppd w=2u l=19.41u b=0
XRGFN_7 GFN_6 GFN_7 VSS rppd w=2u l=19.41u b=0
XRGFN_8 GFN_7 VP VSS rppd w=2u l=19.41u b=0

* shorts to the virtual ground, closed in WCDMA, as the T-gates of circuits/tgate.spice
* 140 um NMOS gives 18 Ohm at tt and 23 Ohm at ss_cold, below 1% of 2.7 kOhm
* minimum lengths, PMOS twice the NMOS width, fingers of 10 um
XSIPN MIP WC VN VSS sg13_hv_nmos w=140u l=0.45u ng=14
XSIPP MIP WCB VN VDD sg13_hv_pmos w=280u l=0.4u ng=28
XSINN MIN WC VP VSS sg13_hv_nmos w=140u l=0.45u ng=14
XSINP MIN WCB VP VDD sg13_hv_pmos w=280u l=0.4u ng=28
XSFPN MFP WC VN VSS sg13_hv_nmos w=140u l=0.45u ng=14
XSFPP MFP WCB VN VDD sg13_hv_pmos w=280u l=0.4u ng=28
XSFNN MFN WC VP VSS sg13_hv_nmos w=140u l=0.45u ng=14
XSFNP MFN WCB VP VDD sg13_hv_pmos w=280u l=0.4u ng=28

* GSM input switches at the virtual ground
* In power-down these and the WCDMA shorts are all open, so that the input pins
* have no DC path to the op-amp outputs, which are then held at VSS.
* 60 um NMOS gives 42 Ohm at tt and 53 Ohm at ss_cold, 0.24% of the 22.5 kOhm input path
XSGIPN GIP GS VN VSS sg13_hv_nmos w=60u l=0.45u ng=6
XSGIPP GIP GSB VN VDD sg13_hv_pmos w=120u l=0.4u ng=12
XSGINN GIN GS VP VSS sg13_hv_nmos w=60u l=0.45u ng=6
XSGINP GIN GSB VP VDD sg13_hv_pmos w=120u l=0.4u ng=12

* integrating capacitors, unit tuned on the transistor-level response at tt
XCFP OP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_real_pole
XCFN ON VP T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_real_pole

.ends real_pole_net
