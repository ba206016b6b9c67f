Open-loop op-amp, alone and with a filter load

.include ../circuits/opamp.spice
.include ../circuits/bias.spice

* KLU factors the extracted op-amp's coupled wiring several times faster than the default solver
.option method=gear reltol=1e-4 klu

Vsup vdd 0 {vdd}
Iref vdd iref 10u
Vcm vcm 0 1.4
Vpd pd 0 0
Vpdb pdb 0 {vdd}
* A, A2 and A3 each take their own op-amp's WCDMA bias
XBIAS vdd 0 iref iba iba2 iba3 pd pdb pd pdb bias

* B takes op-amp 1's from a bias block of its own
Irefb vdd irefb 10u
XBIASB vdd 0 irefb ibb ibb2 ibb3 pd pdb pd pdb bias
Vparkb2 ibb2 vdd 0
Vparkb3 ibb3 vdd 0

* GSM bias block with PD2 high, whose IB1 is the GSM leg alone
Irefg vdd irefg 10u
XBIASG vdd 0 irefg ibg ibg2 ibg3 pd pdb vdd 0 bias
Vparkg2 ibg2 vdd 0
Vparkg3 ibg3 vdd 0

* AC drive, +-0.5 V differential through 1 F, DC bias through 1 GOhm feedback
* A 1 MH inductor serves as well at tt, but its operating point fails at ss_cold.
Vin ina 0 dc 0 ac 0.5
Einv inb 0 ina 0 -1

* op-amp A: op-amp 1 in WCDMA, 2 pF and its own CMFB sense only
XA vdd 0 ap an aop aon aop aon vcm iba pd pdb vdd 0 opamp
RAP aop an 1e9
RAN aon ap 1e9
CAP ina ap 1
CAN inb an 1
CLAP aop 0 2p
CLAN aon 0 2p

* op-amps A2 and A3: A at op-amp 2's and op-amp 3's WCDMA bias
XA2 vdd 0 a2p a2n a2op a2on a2op a2on vcm iba2 pd pdb vdd 0 opamp
RA2P a2op a2n 1e9
RA2N a2on a2p 1e9
CA2P ina a2p 1
CA2N inb a2n 1
CLA2P a2op 0 2p
CLA2N a2on 0 2p
XA3 vdd 0 a3p a3n a3op a3on a3op a3on vcm iba3 pd pdb vdd 0 opamp
RA3P a3op a3n 1e9
RA3N a3on a3p 1e9
CA3P ina a3p 1
CA3N inb a3n 1
CLA3P a3op 0 2p
CLA3N a3on 0 2p

* op-amp B: op-amp 1 with the first section's load, 2.7 kOhm to 1.4 V and 2 pF a side
XB vdd 0 bp bn bop bon bop bon vcm ibb pd pdb vdd 0 opamp
RBP bop bn 1e9
RBN bon bp 1e9
CBP ina bp 1
CBN inb bn 1
CLBP bop 0 2p
CLBN bon 0 2p
RLBP bop vcm 2.7k
RLBN bon vcm 2.7k

* op-amp G: A at the GSM operating point, its GSM bias leg and its GSM nulling resistance
XG vdd 0 gp gn gop gon gop gon vcm ibg pd pdb 0 0 opamp
RGP gop gn 1e9
RGN gon gp 1e9
CGP ina gp 1
CGN inb gn 1
CLGP gop 0 2p
CLGN gon 0 2p

.control
set wr_singlescale
set wr_vecnames
op
print v(aop) v(aon) v(xa.o1n) v(xa.tail) v(xa.cmfbo)
print v(gop) v(gon) v(xg.o1n) v(xg.tail) v(xg.cmfbo)
ac dec 20 1 2e10
let ga = db((v(aop) - v(aon)) / (v(ap) - v(an)))
let pa = 180 / pi * cph((v(aop) - v(aon)) / (v(ap) - v(an)))
let gb = db((v(bop) - v(bon)) / (v(bp) - v(bn)))
let pb = 180 / pi * cph((v(bop) - v(bon)) / (v(bp) - v(bn)))
let gg = db((v(gop) - v(gon)) / (v(gp) - v(gn)))
let pg = 180 / pi * cph((v(gop) - v(gon)) / (v(gp) - v(gn)))
* open-loop responses of A, A2, A3 and G for opamp_post.py, which fits their poles and zeros
let open_loop_a = (v(aop) - v(aon)) / (v(ap) - v(an))
wrdata opamp_a_open_loop open_loop_a
let open_loop_a2 = (v(a2op) - v(a2on)) / (v(a2p) - v(a2n))
wrdata opamp_a2_open_loop open_loop_a2
let open_loop_a3 = (v(a3op) - v(a3on)) / (v(a3p) - v(a3n))
wrdata opamp_a3_open_loop open_loop_a3
let open_loop_g = (v(gop) - v(gon)) / (v(gp) - v(gn))
wrdata opamp_g_open_loop open_loop_g
meas ac dc_gain_db find ga at=10
meas ac pole_a_hz when ga=dc_gain_db-3
meas ac ugf_a_hz when ga=0
meas ac phase_a find pa when ga=0
meas ac loaded_gain_db find gb at=10
meas ac pole_b_hz when gb=loaded_gain_db-3
meas ac ugf_b_hz when gb=0
meas ac phase_b find pb when gb=0
meas ac gsm_dc_gain_db find gg at=10
meas ac pole_g_hz when gg=gsm_dc_gain_db-3
meas ac ugf_g_hz when gg=0
meas ac phase_g find pg when gg=0
let pole1_khz = pole_a_hz / 1e3
let ugf_mhz = ugf_a_hz / 1e6
let pm_deg = 180 + phase_a
let loaded_pole1_khz = pole_b_hz / 1e3
let loaded_ugf_mhz = ugf_b_hz / 1e6
let loaded_pm_deg = 180 + phase_b
let gsm_pole1_khz = pole_g_hz / 1e3
let gsm_ugf_mhz = ugf_g_hz / 1e6
let gsm_pm_deg = 180 + phase_g
print pole1_khz ugf_mhz pm_deg loaded_pole1_khz loaded_ugf_mhz loaded_pm_deg
print gsm_pole1_khz gsm_ugf_mhz gsm_pm_deg
.endc
.end
