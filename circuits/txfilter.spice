* Dual-mode transmit filter

.subckt txfilter VDD VSS INP INN OUTP OUTN IREF MODE TRIM3 TRIM2 TRIM1 TRIM0 PD

* control and bias
XCTRL VDD VSS MODE TRIM3 TRIM2 TRIM1 TRIM0 PD T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB GS GSB
+ PDO PDOB PD2 PD2B ctrl
XBIAS VDD VSS IREF IB1 IB2 IB3 PDO PDOB PD2 PD2B bias
XVCM INP INN VCM VDD VSS PDO PDOB vcm_sense

* first-order section
XNET1 INP INN O1P O1N V1P V1N T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB GS GSB VDD VSS real_pole_net
* The first op-amp runs in both modes, and its outputs are clamped in power-down,
* when every mode switch of its section is open.
XOP1 VDD VSS V1P V1N O1P O1N O1P O1N VCM IB1 PDO PDOB WC PDO opamp

* low-Q biquad, powered down in GSM
XNET2 O1P O1N O2P O2N V2P V2N T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB VDD VSS biquad_low_q_net
* The middle op-amp runs in WCDMA only, and its outputs are clamped whenever it is off.
XOP2 VDD VSS V2P V2N O2P O2N O2P O2N VCM IB2 PD2 PD2B VDD PD2 opamp

* high-Q biquad
* The GSM input is crossed and so is the filter output, so that both modes are non-inverting.
XNET3 O2P O2N O1N O1P OUTN OUTP V3P V3N T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB GS GSB VDD VSS
+ biquad_high_q_net
* The last op-amp's outputs are the filter's, never clamped.
XOP3 VDD VSS V3P V3N OUTN OUTP OUTN OUTP VCM IB3 PDO PDOB WC VSS opamp

* wire estimates, about 50 fF a virtual ground and 100 fF an output
CW1P V1P VSS 50f
CW1N V1N VSS 50f
CW2P V2P VSS 50f
CW2N V2N VSS 50f
CW3P V3P VSS 50f
CW3N V3N VSS 50f
CWO1P O1P VSS 100f
CWO1N O1N VSS 100f
CWO2P O2P VSS 100f
CWO2N O2N VSS 100f
CWO3P OUTP VSS 100f
CWO3N OUTN VSS 100f

.ends txfilter
