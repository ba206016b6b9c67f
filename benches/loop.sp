Loop gain of every op-amp in its own section
* Tian's probe sits between each op-amp's outputs and everything they drive,
* so the CMFB sense (SP, SN) is on the load side and both loops open together.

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

* KLU factors the extracted op-amp's coupled wiring several times faster than the default solver
.option method=gear reltol=1e-4 klu
.param mode=0 t3=0 t2=0 t1=0 t0=0

* supply, with the middle op-amp on its own source for its idle current
Vsup vdd 0 {vdd}
Vsup2 vdd2 0 {vdd}
Iref vdd iref 10u

* DAC at its common mode, 500 Ohm a side
Vdac dac 0 1.4
Rdp dac inp 500
Rdn dac inn 500

* PGA input and 2 pF a side
Vload vload 0 1.4
Rlp outp vload 20k
Rln outn vload 20k
Clp outp 0 2p
Cln outn 0 2p

* pins through 1 kOhm
Vmode vmode 0 {mode*vdd}
Rmode vmode mode 1k
Vt3 vt3 0 {t3*vdd}
Rt3 vt3 trim3 1k
Vt2 vt2 0 {t2*vdd}
Rt2 vt2 trim2 1k
Vt1 vt1 0 {t1*vdd}
Rt1 vt1 trim1 1k
Vt0 vt0 0 {t0*vdd}
Rt0 vt0 trim0 1k
Vpd vpd 0 0
Rpd vpd pd 1k

* the filter as wired at the top level, with a probe at each op-amp's outputs
XCTRL vdd 0 mode trim3 trim2 trim1 trim0 pd t3 t2 t1 t0 tb3 tb2 tb1 tb0 wc wcb gs gsb pdo pdob pd2 pd2b ctrl
XBIAS vdd 0 iref ib1 ib2 ib3 pdo pdob pd2 pd2b bias
XVCM inp inn vcm vdd 0 pdo pdob vcm_sense

XNET1 inp inn o1p o1n v1p v1n t3 t2 t1 t0 tb3 tb2 tb1 tb0 wc wcb gs gsb vdd 0 real_pole_net
XOP1 vdd 0 v1p v1n y1a y1b o1p o1n vcm ib1 pdo pdob wc pdo opamp
Vl1a o1p y1a dc 0 ac 0
Vl1b o1n y1b dc 0 ac 0
Ii1a 0 y1a dc 0 ac 0
Ii1b 0 y1b dc 0 ac 0

XNET2 o1p o1n o2p o2n v2p v2n t3 t2 t1 t0 tb3 tb2 tb1 tb0 wc wcb vdd 0 biquad_low_q_net
XOP2 vdd2 0 v2p v2n y2a y2b o2p o2n vcm ib2 pd2 pd2b vdd2 pd2 opamp
Vl2a o2p y2a dc 0 ac 0
Vl2b o2n y2b dc 0 ac 0
Ii2a 0 y2a dc 0 ac 0
Ii2b 0 y2b dc 0 ac 0

XNET3 o2p o2n o1n o1p outn outp v3p v3n t3 t2 t1 t0 tb3 tb2 tb1 tb0 wc wcb gs gsb vdd 0 biquad_high_q_net
XOP3 vdd 0 v3p v3n y3a y3b outn outp vcm ib3 pdo pdob wc 0 opamp
Vl3a outn y3a dc 0 ac 0
Vl3b outp y3b dc 0 ac 0
Ii3a 0 y3a dc 0 ac 0
Ii3b 0 y3b dc 0 ac 0

* wire estimates, as at the top level
CW1P v1p 0 50f
CW1N v1n 0 50f
CW2P v2p 0 50f
CW2N v2n 0 50f
CW3P v3p 0 50f
CW3N v3n 0 50f
CWO1P o1p 0 100f
CWO1N o1n 0 100f
CWO2P o2p 0 100f
CWO2N o2n 0 100f
CWO3P outp 0 100f
CWO3N outn 0 100f

.control
set wr_singlescale
set wr_vecnames

* codes 0000 and 1111 in WCDMA, then in GSM with the middle op-amp idle
foreach setting 0 1 2 3
  if $setting = 0
    alterparam mode=0
    alterparam t3=0
    alterparam t2=0
    alterparam t1=0
    alterparam t0=0
    set tag = wcdma_0000
    set loops = ( 1 2 3 )
  end
  if $setting = 1
    alterparam mode=0
    alterparam t3=1
    alterparam t2=1
    alterparam t1=1
    alterparam t0=1
    set tag = wcdma_1111
    set loops = ( 1 2 3 )
  end
  if $setting = 2
    alterparam mode=1
    alterparam t3=0
    alterparam t2=0
    alterparam t1=0
    alterparam t0=0
    set tag = gsm_0000
    set loops = ( 1 3 )
  end
  if $setting = 3
    alterparam mode=1
    alterparam t3=1
    alterparam t2=1
    alterparam t1=1
    alterparam t0=1
    set tag = gsm_1111
    set loops = ( 1 3 )
  end
  reset
  op
  let opamp2_supply_ua = -i(vsup2) * 1e6
  print opamp2_supply_ua
  foreach k $loops
    * differential voltage run, then differential current run
    alter vl{$k}a acmag=1
    alter vl{$k}b acmag=-1
    ac dec 20 1e4 2e9
    wrdata {$tag}_op{$k}_dm_v v(y{$k}a) v(y{$k}b)
    alter vl{$k}a acmag=0
    alter vl{$k}b acmag=0
    alter ii{$k}a acmag=1
    alter ii{$k}b acmag=-1
    ac dec 20 1e4 2e9
    wrdata {$tag}_op{$k}_dm_i i(vl{$k}a) i(vl{$k}b)
    * common-mode voltage run, then common-mode current run
    alter ii{$k}a acmag=0
    alter ii{$k}b acmag=0
    alter vl{$k}a acmag=1
    alter vl{$k}b acmag=1
    ac dec 20 1e4 2e9
    wrdata {$tag}_op{$k}_cm_v v(y{$k}a) v(y{$k}b)
    alter vl{$k}a acmag=0
    alter vl{$k}b acmag=0
    alter ii{$k}a acmag=1
    alter ii{$k}b acmag=1
    ac dec 20 1e4 2e9
    wrdata {$tag}_op{$k}_cm_i i(vl{$k}a) i(vl{$k}b)
    alter ii{$k}a acmag=0
    alter ii{$k}b acmag=0
  end
end
.endc
.end
