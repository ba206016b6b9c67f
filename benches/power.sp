Supply power of each block, WCDMA and GSM, code 1000, DAC at its common mode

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

.option method=gear reltol=1e-4 klu
.param mode=0

* one supply a block, as the top level wires them
Vsup vdd 0 {vdd}
Vsup1 vdd1 0 {vdd}
Vsup2 vdd2 0 {vdd}
Vsup3 vdd3 0 {vdd}
Vsupb vddb 0 {vdd}
Vsupc vddc 0 {vdd}
Iref vddb iref 10u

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

* code 1000, pins through 1 kOhm
Vmode vmode 0 {mode*vdd}
Rmode vmode mode 1k
Vt3 vt3 0 {vdd}
Rt3 vt3 trim3 1k
Vt2 vt2 0 0
Rt2 vt2 trim2 1k
Vt1 vt1 0 0
Rt1 vt1 trim1 1k
Vt0 vt0 0 0
Rt0 vt0 trim0 1k
Vpd vpd 0 0
Rpd vpd pd 1k

XCTRL vddc 0 mode trim3 trim2 trim1 trim0 pd t3 t2 t1 t0 tb3 tb2 tb1 tb0 wc wcb gs gsb pdo pdob pd2 pd2b ctrl
XBIAS vddb 0 iref ib1 ib2 ib3 pdo pdob pd2 pd2b bias
* the sense switches on the networks' supply, as they too carry no current
XVCM inp inn vcm vdd 0 pdo pdob vcm_sense
XNET1 inp inn o1p o1n v1p v1n t3 t2 t1 t0 tb3 tb2 tb1 tb0 wc wcb gs gsb vdd 0 real_pole_net
XOP1 vdd1 0 v1p v1n o1p o1n o1p o1n vcm ib1 pdo pdob wc pdo opamp
XNET2 o1p o1n o2p o2n v2p v2n t3 t2 t1 t0 tb3 tb2 tb1 tb0 wc wcb vdd 0 biquad_low_q_net
XOP2 vdd2 0 v2p v2n o2p o2n o2p o2n vcm ib2 pd2 pd2b vdd2 pd2 opamp
XNET3 o2p o2n o1n o1p outn outp v3p v3n t3 t2 t1 t0 tb3 tb2 tb1 tb0 wc wcb gs gsb vdd 0 biquad_high_q_net
XOP3 vdd3 0 v3p v3n outn outp outn outp vcm ib3 pdo pdob wc 0 opamp

.control
* the reference current is the bench's, and counts in the bias block's share
foreach mode 0 1
  alterparam mode=$mode
  reset
  op
  let opamp1 = -i(vsup1) * vdd1 * 1e3
  let opamp2 = -i(vsup2) * vdd2 * 1e3
  let opamp3 = -i(vsup3) * vdd3 * 1e3
  let bias = -i(vsupb) * vddb * 1e3
  let control = -i(vsupc) * vddc * 1e3
  let networks = -i(vsup) * vdd * 1e3
  if $mode = 0
    let wcdma_opamp1_mw = opamp1
    let wcdma_opamp2_mw = opamp2
    let wcdma_opamp3_mw = opamp3
    let wcdma_bias_mw = bias
    let wcdma_control_mw = control
    let wcdma_networks_mw = networks
    let wcdma_total_mw = opamp1 + opamp2 + opamp3 + bias + control + networks
    print wcdma_opamp1_mw wcdma_opamp2_mw wcdma_opamp3_mw wcdma_bias_mw wcdma_control_mw wcdma_networks_mw wcdma_total_mw
  else
    let gsm_opamp1_mw = opamp1
    let gsm_opamp2_mw = opamp2
    let gsm_opamp3_mw = opamp3
    let gsm_bias_mw = bias
    let gsm_total_mw = opamp1 + opamp2 + opamp3 + bias + control + networks
    print gsm_opamp1_mw gsm_opamp2_mw gsm_opamp3_mw gsm_bias_mw gsm_total_mw
  end
end
.endc
.end
