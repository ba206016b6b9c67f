* First-order section network

.subckt real_pole_net IP IN OP ON VP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB GS GSB VDD VSS

* input resistors, 2.09 kOhm plus the DAC's 500 Ohm
* 110 Ohm below the 2.2 kOhm of the ideal section, which wins back the loss of the
* low-Q input switch and the sense load, so the passband gain is 0 dB at tt
XRINP IP MIP VSS rppd w=2u l=15.93u b=0
XRINN IN MIN VSS rppd w=2u l=15.93u b=0

* feedback resistors, 2.7 kOhm
XRFP OP MFP VSS rppd w=2u l=20.63u b=0
XRFN ON MFN VSS rppd w=2u l=20.63u b=0

* GSM segments, 20.34 kOhm, for 405 kHz at the code that WCDMA picks
XRGIP MIP GIP VSS rppd w=2u l=157.2u b=0
XRGIN MIN GIN VSS rppd w=2u l=157.2u b=0
XRGFP MFP VN VSS rppd w=2u l=157.2u b=0
XRGFN MFN VP VSS rppd w=2u l=157.2u b=0

* shorts to the virtual ground, closed in WCDMA
* 140 um NMOS gives 18 Ohm at tt and 23 Ohm at ss_cold, below 1% of 2.7 kOhm
XSIP MIP VN WC WCB VDD VSS tgate wn=140u wp=280u
XSIN MIN VP WC WCB VDD VSS tgate wn=140u wp=280u
XSFP MFP VN WC WCB VDD VSS tgate wn=140u wp=280u
XSFN MFN VP WC WCB VDD VSS tgate wn=140u wp=280u

* GSM input switches at the virtual ground
* In power-down these and the WCDMA shorts are all open, so that the input pins
* have no DC path to the op-amp outputs, which are then held at VSS.
* 60 um NMOS gives 42 Ohm at tt and 53 Ohm at ss_cold, 0.24% of the 22.5 kOhm input path
XSGIP GIP VN GS GSB VDD VSS tgate wn=60u wp=120u
XSGIN GIN VP GS GSB VDD VSS tgate wn=60u wp=120u

* integrating capacitors, unit tuned on the transistor-level response at tt
XCFP OP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_real_pole
XCFN ON VP T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_real_pole

.ends real_pole_net
