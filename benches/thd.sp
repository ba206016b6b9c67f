Distortion, gain and power at 400 kHz and distortion at 1 MHz, WCDMA, codes 0000 and 1111

.include ../circuits/opamp.spice
.include ../circuits/tgate.spice
.include ../circuits/bias.spice
.include ../circuits/vcm_sense.spice
.include ../circuits/ctrl.spice
.include ../circuits/cap_trim_real_pole.spice
.include ../circuits/cap_trim_low_q_c1.spice
.include ../circuits/cap_trim_low_q_c2.spice
.include ../circuits/cap_trim_high_q_c1.spice
.include ../circuits/cap_trim_high_q_c2.spice
.include ../circuits/real_pole_net.spice
.include ../circuits/biquad_low_q_net.spice
.include ../circuits/biquad_high_q_net.spice
.include ../circuits/txfilter.spice

* KLU factors the extracted op-amp's coupled wiring several times faster than the default solver
.option method=gear reltol=1e-4 klu

Vsup vdd 0 {vdd}
Iref vdd iref 10u

* DAC, 1.2 Vppd open circuit, 500 Ohm a side
Vdp dp 0 dc 1.4 sin(1.4 0.3 {tone})
Vdn dn 0 dc 1.4 sin(1.4 -0.3 {tone})
Rdp dp inp 500
Rdn dn inn 500

* PGA input and 2 pF a side
Vload vload 0 1.4
Rlp outp vload 20k
Rln outn vload 20k
Clp outp 0 2p
Cln outn 0 2p

* WCDMA, both extreme codes in turn, pins through 1 kOhm
Vmode vmode 0 0
Rmode vmode mode 1k
Vt3 vt3 0 {code*vdd}
Rt3 vt3 trim3 1k
Vt2 vt2 0 {code*vdd}
Rt2 vt2 trim2 1k
Vt1 vt1 0 {code*vdd}
Rt1 vt1 trim1 1k
Vt0 vt0 0 {code*vdd}
Rt0 vt0 trim0 1k
Vpd vpd 0 0
Rpd vpd pd 1k

XDUT vdd 0 inp inn outp outn iref mode trim3 trim2 trim1 trim0 pd txfilter

* code 0000, then 1111, at 400 kHz, then both again at 1 MHz
.param code=0 tone=400k

.control
set wr_singlescale
set wr_vecnames
* four periods to settle, four to measure, 200 points a period
tran 12.5n 20u 0 12.5n
wrdata wcdma_thd_0000 v(outp) v(outn) i(vsup)
alterparam code=1
reset
tran 12.5n 20u 0 12.5n
wrdata wcdma_thd_1111 v(outp) v(outn) i(vsup)
* Three periods to settle and 100 points a period are enough at 1 MHz. At ff_hot, nominal, with
* op-amp biases of 7.25, 7.25 and 10.5 uA, they gave -62.35 and -61.11 dBc at codes 0000 and 1111
* against -62.51 and -61.09 dBc with 20 periods and 400 points a period, in one run of this bench
* with both transients (signoff sim signoff/txfilter.toml thd --corner ff_hot --samples 0).
alterparam tone=1meg
alterparam code=0
reset
tran 10n 7u 0 10n
wrdata wcdma_thd_1m_0000 v(outp) v(outn) i(vsup)
alterparam code=1
reset
tran 10n 7u 0 10n
wrdata wcdma_thd_1m_1111 v(outp) v(outn) i(vsup)
.endc
.end
