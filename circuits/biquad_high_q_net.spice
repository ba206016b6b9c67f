* High-Q biquad network, Q 1.618 in WCDMA and 1.0 in GSM

* The trim units are tuned on the transistor-level response at tt, so that the
* sections' poles and Q give a flat Butterworth response despite the op-amps' bandwidth.

.subckt biquad_high_q_net IP IN GP GN OP ON VP VN T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB GS GSB VDD VSS

* WCDMA input resistors from the low-Q section, series switch at node X
* 260 um NMOS gives 12 Ohm at ss_cold, below 1% of 1.3 kOhm
XR1P IP R1P VSS rppd w=2u l=9.79u b=0
XR1N IN R1N VSS rppd w=2u l=9.79u b=0
XS1P R1P XA WC WCB VDD VSS tgate wn=260u wp=520u
XS1N R1N XB WC WCB VDD VSS tgate wn=260u wp=520u

* GSM input resistors from the first section, 5.40 kOhm
* node X swings 45% of the output in GSM, so the switch is sized for 1% at ss_cold
* (46 Ohm at the top of the swing)
XRGP GP G1P VSS rppd w=2u l=41.53u b=0
XRGN GN G1N VSS rppd w=2u l=41.53u b=0
XSGP G1P XA GS GSB VDD VSS tgate wn=80u wp=160u
XSGN G1N XB GS GSB VDD VSS tgate wn=80u wp=160u

* output to node X, 1.3 kOhm plus a 4.10 kOhm GSM segment shorted at node X
XR2P OP M2P VSS rppd w=2u l=9.79u b=0
XR2N ON M2N VSS rppd w=2u l=9.79u b=0
XRG2P M2P XA VSS rppd w=2u l=31.46u b=0
XRG2N M2N XB VSS rppd w=2u l=31.46u b=0
XS2P M2P XA WC WCB VDD VSS tgate wn=260u wp=520u
XS2N M2N XB WC WCB VDD VSS tgate wn=260u wp=520u

* 0.7 of the unit resistor lowers the noise, with C1 and C2 re-derived for Q 1.618
* node X to virtual ground, 0.91 kOhm plus a 19.63 kOhm GSM segment shorted at the virtual ground
XR3P XA M3P VSS rppd w=2u l=6.77u b=0
XR3N XB M3N VSS rppd w=2u l=6.77u b=0
XRG3P M3P VN VSS rppd w=2u l=151.7u b=0
XRG3N M3N VP VSS rppd w=2u l=151.7u b=0
* 360 um NMOS gives 8.8 Ohm at ss_cold, below 1% of 0.91 kOhm
XS3P M3P VN WC WCB VDD VSS tgate wn=360u wp=720u
XS3N M3N VP WC WCB VDD VSS tgate wn=360u wp=720u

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
