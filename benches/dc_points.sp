Operating points in GSM and in power-down, codes 0000 and 1111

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

* KLU, as in the other whole-filter benches. No shunts and no first guess: every node
* must have a DC path of its own in each mode.
.option method=gear reltol=1e-4 klu
.param pdop=0 modeop=1 code=0

Vsup vdd 0 {vdd}
Iref vdd iref 10u

* DAC holding a static 100 mV differential, 500 Ohm a side
Vdp dp 0 1.45
Vdn dn 0 1.35
Rdp dp inp 500
Rdn dn inn 500

* PGA input and 2 pF a side
Vload vload 0 1.4
Rlp outp vload 20k
Rln outn vload 20k
Clp outp 0 2p
Cln outn 0 2p

* MODE, PD and TRIM from the run's settings
* Codes 0000 and 1111 leave every trim switch open or closed, which bounds the DC
* paths that any code gives the arrays' plates.
Vmode vmode 0 {modeop*vdd}
Rmode vmode mode 1k
Vt3 vt3 0 {code*vdd}
Rt3 vt3 trim3 1k
Vt2 vt2 0 {code*vdd}
Rt2 vt2 trim2 1k
Vt1 vt1 0 {code*vdd}
Rt1 vt1 trim1 1k
Vt0 vt0 0 {code*vdd}
Rt0 vt0 trim0 1k
Vpd vpd 0 {pdop*vdd}
Rpd vpd pd 1k

XDUT vdd 0 inp inn outp outn iref mode trim3 trim2 trim1 trim0 pd txfilter

.control
set wr_singlescale
set wr_vecnames

* GSM, then power-down in each mode, at each extreme code
* ngspice falls back to a transient where Newton, gmin and source stepping fail, and
* dc_points_post.py fails the run on that note.
foreach code 0 1
  alterparam code=$code
  foreach setting 0 1 2
    if $setting = 0
      alterparam pdop=0
      alterparam modeop=1
      set tag = gsm
    end
    if $setting = 1
      alterparam pdop=1
      alterparam modeop=1
      set tag = pd_gsm
    end
    if $setting = 2
      alterparam pdop=1
      alterparam modeop=0
      set tag = pd_wcdma
    end
    reset
    op
    let op_outp = v(outp)
    let op_outn = v(outn)
    let op_input_p = i(vdp)
    let op_input_n = i(vdn)
    let op_supply = i(vsup)
    echo op_point {$tag}_$code
    print op_outp op_outn op_input_p op_input_n op_supply
  end
end
.endc
.end
