* High-Q biquad network, Q 1.618 in WCDMA and 1.0 in GSM

* The trim units are tuned on the transistor-level response at tt, so that the
* sections' poles and Q give a flat Butterworth response despite the op-amps' bandwidth.

.subckt biquad_high_q_net IP IN GP GN OP ON VP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB GS GSB VDD VSS

* Every drawn resistor unit and switch is its own instance, so that LVS compares
* the layout unit by unit. A row of n units carries n - 1 extra pairs of heads
* (rzspec/w, 17.5 Ohm an end at 2 um), so its units are shortened to hold the total.
* Resistors up to 21 um are one straight unit, and longer ones are rows of units
* near 19 um, because Magic extracts a bent rppd as a broken device.
* T-gates as in circuits/tgate.spice: minimum lengths, PMOS twice the NMOS width,
* fingers of 10 um.

* WCDMA input resistors from the low-Q section, series switch at node X
* 260 um NMOS gives 12 Ohm at ss_cold, below 1% of 1.3 kOhm
XR1P IP R1P VSS rppd w=2u l=9.79u b=0
XR1N IN R1N VSS rppd w=2u l=9.79u b=0
XS1PN R1P WC XA VSS sg13_hv_nmos w=260u l=0.45u ng=26
XS1PP R1P WCB XA VDD sg13_hv_pmos w=520u l=0.4u ng=52
XS1NN R1N WC XB VSS sg13_hv_nmos w=260u l=0.45u ng=26
XS1NP R1N WCB XB VDD sg13_hv_pmos w=520u l=0.4u ng=52

* GSM input resistors from the first section, 5.40 kOhm
* two 20.63 um units, the length of the 2.7 kOhm units, in place of one 41.53 um bar
* (0.1 Ohm above it in ngspice at tt)
* node X swings 45% of the output in GSM, so the switch is sized for 1% at ss_cold
* (46 Ohm at the top of the swing)
XRGP_1 GP RGP_1 VSS rppd w=2u l=20.63u b=0
XRGP_2 RGP_1 G1P VSS rppd w=2u l=20.63u b=0
XRGN_1 GN RGN_1 VSS rppd w=2u l=20.63u b=0
XRGN_2 RGN_1 G1N VSS rppd w=2u l=20.63u b=0
XSGPN G1P GS XA VSS sg13_hv_nmos w=80u l=0.45u ng=8
XSGPP G1P GSB XA VDD sg13_hv_pmos w=160u l=0.4u ng=16
XSGNN G1N GS XB VSS sg13_hv_nmos w=80u l=0.45u ng=8
XSGNP G1N GSB XB VDD sg13_hv_pmos w=160u l=0.4u ng=16

* output to node X, 1.3 kOhm plus a 4.10 kOhm GSM segment shorted at node X
* the segment as two 15.60 um units in place of one 31.46 um bar, 1.4 Ohm (0.034%)
* above it in ngspice at tt, from the 10 nm grid
XR2P OP M2P VSS rppd w=2u l=9.79u b=0
XR2N ON M2N VSS rppd w=2u l=9.79u b=0
XRG2P_1 M2P RG2P_1 VSS rppd w=2u l=15.6u b=0
XRG2P_2 RG2P_1 XA VSS rppd w=2u l=15.6u b=0
XRG2N_1 M2N RG2N_1 VSS rppd w=2u l=15.6u b=0
XRG2N_2 RG2N_1 XB VSS rppd w=2u l=15.6u b=0
XS2PN M2P WC XA VSS sg13_hv_nmos w=260u l=0.45u ng=26
XS2PP M2P WCB XA VDD sg13_hv_pmos w=520u l=0.4u ng=52
XS2NN M2N WC XB VSS sg13_hv_nmos w=260u l=0.45u ng=26
XS2NP M2N WCB XB VDD sg13_hv_pmos w=520u l=0.4u ng=52

* 0.7 of the unit resistor lowers the noise, with C1 and C2 re-derived for Q 1.618
* node X to virtual ground, 0.91 kOhm plus a 19.63 kOhm GSM segment shorted at the virtual ground
* the segment as eight 18.73 um units in place of one 151.7 um bar, 4.6 Ohm (0.024%)
* above it in ngspice at tt, from the 10 nm grid
XR3P XA M3P VSS rppd w=2u l=6.77u b=0
XR3N XB M3N VSS rppd w=2u l=6.77u b=0
XRG3P_1 M3P RG3P_1 VSS rppd w=2u l=18.73u b=0
XRG3P_2 RG3P_1 RG3P_2 VSS rppd w=2u l=18.73u b=0
XRG3P_3 RG3P_2 RG3P_3 VSS rppd w=2u l=18.73u b=0
XRG3P_4 RG3P_3 RG3P_4 VSS rppd w=2u l=18.73u b=0
XRG3P_5 RG3P_4 RG3P_5 VSS rppd w=2u l=18.73u b=0
XRG3P_6 RG3P_5 RG3P_6 VSS rppd w=2u l=18.73u b=0
XRG3P_7 RG3P_6 RG3P_7 VSS rppd w=2u l=18.73u b=0
XRG3P_8 RG3P_7 VN VSS rppd w=2u l=18.73u b=0
XRG3N_1 M3N RG3N_1 VSS rppd w=2u l=18.73u b=0
XRG3N_2 RG3N_1 RG3N_2 VSS rppd w=2u l=18.73u b=0
XRG3N_3 RG3N_2 RG3N_3 VSS rppd w=2u l=18.73u b=0
XRG3N_4 RG3N_3 RG3N_4 VSS rppd w=2u l=18.73u b=0
XRG3N_5 RG3N_4 RG3N_5 VSS rppd w=2u l=18.73u b=0
XRG3N_6 RG3N_5 RG3N_6 VSS rppd w=2u l=18.73u b=0
XRG3N_7 RG3N_6 RG3N_7 VSS rppd w=2u l=18.73u b=0
XRG3N_8 RG3N_7 VP VSS rppd w=2u l=18.73u b=0
* 360 um NMOS gives 8.8 Ohm at ss_cold, below 1% of 0.91 kOhm
XS3PN M3P WC VN VSS sg13_hv_nmos w=360u l=0.45u ng=36
XS3PP M3P WCB VN VDD sg13_hv_pmos w=720u l=0.4u ng=72
XS3NN M3N WC VP VSS sg13_hv_nmos w=360u l=0.45u ng=36
XS3NP M3N WCB VP VDD sg13_hv_pmos w=720u l=0.4u ng=72

* C1 as one differential capacitor of C1/2 between the X nodes, split into two
* half arrays wired anti-parallel, so that XA and XB carry the same switches,
* bottom plates and hold switches. One whole array put every switch on XB, and the
* output common-mode ripple at twice the tone came back as a second harmonic.
XC1A XA XB T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_high_q_c1
XC1B XB XA T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_high_q_c1

* C2 from output to virtual ground
XC2P OP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_high_q_c2
XC2N ON VP T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_high_q_c2

.ends biquad_high_q_net
