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
XBIAS vdd 0 iref iba ibb ibc pd pdb pd pdb bias
* the third sink has no op-amp here, so it is parked on the supply
Vpark ibc vdd 0

* AC drive, +-0.5 V differential through 1 F, DC bias through 1 GOhm feedback
* A 1 MH inductor serves as well at tt, but its operating point fails at ss_cold.
Vin ina 0 dc 0 ac 0.5
Einv inb 0 ina 0 -1

* op-amp A: 2 pF and its own CMFB sense only
XA vdd 0 ap an aop aon aop aon vcm iba pd pdb opamp
RAP aop an 1e9
RAN aon ap 1e9
CAP ina ap 1
CAN inb an 1
CLAP aop 0 2p
CLAN aon 0 2p

* op-amp B: the first section's load, 2.7 kOhm to 1.4 V and 2 pF a side
XB vdd 0 bp bn bop bon bop bon vcm ibb pd pdb opamp
RBP bop bn 1e9
RBN bon bp 1e9
CBP ina bp 1
CBN inb bn 1
CLBP bop 0 2p
CLBN bon 0 2p
RLBP bop vcm 2.7k
RLBN bon vcm 2.7k

.control
set wr_singlescale
set wr_vecnames
op
print v(aop) v(aon) v(xa.o1n) v(xa.tail) v(xa.cmfbo)
ac dec 20 1 1e10
let ga = db((v(aop) - v(aon)) / (v(ap) - v(an)))
let pa = 180 / pi * cph((v(aop) - v(aon)) / (v(ap) - v(an)))
let gb = db((v(bop) - v(bon)) / (v(bp) - v(bn)))
let pb = 180 / pi * cph((v(bop) - v(bon)) / (v(bp) - v(bn)))
* op-amp A's open-loop response for opamp_post.py, which fits its poles and zeros
let open_loop_a = (v(aop) - v(aon)) / (v(ap) - v(an))
wrdata opamp_a_open_loop open_loop_a
meas ac dc_gain_db find ga at=10
meas ac pole_a_hz when ga=dc_gain_db-3
meas ac ugf_a_hz when ga=0
meas ac phase_a find pa when ga=0
meas ac loaded_gain_db find gb at=10
meas ac pole_b_hz when gb=loaded_gain_db-3
meas ac ugf_b_hz when gb=0
meas ac phase_b find pb when gb=0
let pole1_khz = pole_a_hz / 1e3
let ugf_mhz = ugf_a_hz / 1e6
let pm_deg = 180 + phase_a
let loaded_pole1_khz = pole_b_hz / 1e3
let loaded_ugf_mhz = ugf_b_hz / 1e6
let loaded_pm_deg = 180 + phase_b
print pole1_khz ugf_mhz pm_deg loaded_pole1_khz loaded_ugf_mhz loaded_pm_deg
.endc
.end
