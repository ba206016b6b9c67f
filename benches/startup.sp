Power-down input current, start-up and mode changes, code 1111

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

* KLU factors the extracted op-amp's coupled wiring several times faster than the
* default solver. Its operating point with the op-amps held off failed in power-down,
* but this run starts with the filter enabled.
* With the drawn arrays, KLU's operating point with the op-amps held off by the
* power-down fault failed at tt too. 1 TOhm from every node to ground carries it
* through. It adds about 16 pA to each input pin's current in power-down, 1.4 pA
* for every node on the pin's side of the open switches.
.option method=gear reltol=1e-4 klu rshunt=1e12
* At code 1111 that operating point failed again at tt under the fault. A start at
* the common mode on the section outputs, virtual grounds and VCM carries it through.
* The nodeset moves only the first guess, so every converged figure stays the same.
.nodeset v(outp)=1.4 v(outn)=1.4 v(xdut.o1p)=1.4 v(xdut.o1n)=1.4 v(xdut.o2p)=1.4 v(xdut.o2n)=1.4
+ v(xdut.v1p)=1.4 v(xdut.v1n)=1.4 v(xdut.v2p)=1.4 v(xdut.v2n)=1.4 v(xdut.v3p)=1.4 v(xdut.v3n)=1.4
+ v(xdut.vcm)=1.4

Vsup vdd 0 {vdd}
Iref vdd iref 10u

* DAC holding a static 100 mV differential, 500 Ohm a side
* A dead op-amp leaves the output at 0 V differential, which this input tells
* apart from a settled one.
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

* GSM, PD rises at 0.5 us, MODE goes to WCDMA at 2 us, and PD falls at 4 us
* MODE goes to GSM at 16 us and back at 28 us, 5 ns edges on MODE and 20 ns on PD
* The run starts with the filter enabled, whose operating point is well defined
* whether or not the op-amps run. With the op-amps enabled but unbiased in
* power-down (the planted power-down fault) their outputs see only open switches
* and gates, and an operating point in power-down fails there. With 5 ns edges on PD
* KLU's transient also stopped there at tt as PD fell (timestep too small at IREF).
Vmode vmode 0 pwl(0 {vdd} 2u {vdd} 2.005u 0 16u 0 16.005u {vdd} 28u {vdd} 28.005u 0)
Rmode vmode mode 1k
* Code 1111 bounds the codes that parts pick. Only the settling back to WCDMA moves
* with the code, and it grows with the capacitance (0.38, 0.48 and 0.58 us at codes
* 0000, 0111 and 1111 at tt), while every other figure stays within 2 ns, 0.1 mV or 0.5%.
Vt3 vt3 0 {vdd}
Rt3 vt3 trim3 1k
Vt2 vt2 0 {vdd}
Rt2 vt2 trim2 1k
Vt1 vt1 0 {vdd}
Rt1 vt1 trim1 1k
Vt0 vt0 0 {vdd}
Rt0 vt0 trim0 1k
Vpd vpd 0 pwl(0 0 0.5u 0 0.52u {vdd} 4u {vdd} 4.02u 0)
Rpd vpd pd 1k

XDUT vdd 0 inp inn outp outn iref mode trim3 trim2 trim1 trim0 pd txfilter

.control
set wr_singlescale
set wr_vecnames
* 50 ns steps at most between edges, since every window settles in microseconds
tran 10n 40u 0 50n
wrdata startup_out v(outp) v(outn) i(vsup) i(vdp) i(vdn)
.endc
.end
