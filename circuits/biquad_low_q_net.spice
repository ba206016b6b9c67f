* Low-Q biquad network, Q 0.618

* The trim units are tuned on the transistor-level response at tt, so that the
* sections' poles and Q give a flat Butterworth response despite the op-amps' bandwidth.

.subckt biquad_low_q_net IP IN OP ON VP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB VDD VSS

* Every drawn resistor unit and switch is its own instance, so that LVS compares
* the layout unit by unit. Every resistor here is one straight unit.

* input resistors, opened at node X in GSM so the idle section does not load the first one
XR1P IP R1P VSS rppd w=2u l=20.63u b=0
XR1N IN R1N VSS rppd w=2u l=20.63u b=0
* 140 um NMOS gives 23 Ohm at ss_cold, below 1% of 2.7 kOhm
* T-gates as in circuits/tgate.spice: minimum lengths, PMOS twice the NMOS width,
* fingers of 10 um
XS1PN R1P WC XA VSS sg13_hv_nmos w=140u l=0.45u ng=14
XS1PP R1P WCB XA VDD sg13_hv_pmos w=280u l=0.4u ng=28
XS1NN R1N WC XB VSS sg13_hv_nmos w=140u l=0.45u ng=14
XS1NP R1N WCB XB VDD sg13_hv_pmos w=280u l=0.4u ng=28

* node X to virtual ground, 1.35 kOhm
* Half the unit resistor lowers this section's noise, with C1 and C2 re-derived for Q 0.618.
XR2P XA VN VSS rppd w=2u l=10.18u b=0
XR2N XB VP VSS rppd w=2u l=10.18u b=0

* output to node X, 2.7 kOhm
XR3P OP XA VSS rppd w=2u l=20.63u b=0
XR3N ON XB VSS rppd w=2u l=20.63u b=0

* C1 as one differential capacitor of C1/2 between the X nodes, split into two
* half arrays wired anti-parallel as in the high-Q section
XC1A XA XB T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_low_q_c1
XC1B XB XA T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_low_q_c1

* C2 from output to virtual ground
XC2P OP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_low_q_c2
XC2N ON VP T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS cap_trim_low_q_c2

.ends biquad_low_q_net
