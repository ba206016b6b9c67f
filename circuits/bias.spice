* Cascoded bias current mirror

.subckt bias VDD VSS IREF IB1 IB2 IB3 PD PDB PD2 PD2B

* self-biased cascode reference
* 40 kOhm drops 0.4 V at 10 uA, which sets the mirror drain voltage near 0.3 V
XRB IREF NB VSS rppd w=1u l=154u b=0
* L = 2 um for output resistance and matching, Vov near 0.2 V at 10 uA
XMC0 NB IREF NS0 VSS sg13_hv_nmos w=10u l=2u ng=1
XM0 NS0 NB VSS VSS sg13_hv_nmos w=10u l=2u ng=1

* Each output carries its own op-amp's WCDMA bias (model/wcdma_bias.py).
* IB1 and IB3 are each a GSM leg, always on, and a WCDMA leg whose cascode gate CG2
* opens in GSM, as IB2's whole output does.
* GSM legs, 2.75 uA, where each second stage carries 1.2 times its GSM peak load
* (model/gsm_operating_point.py)
XMC1G IB1 IREF NS1G VSS sg13_hv_nmos w=2.75u l=2u ng=1
XM1G NS1G NB VSS VSS sg13_hv_nmos w=2.75u l=2u ng=1
XMC3G IB3 IREF NS3G VSS sg13_hv_nmos w=2.75u l=2u ng=1
XM3G NS3G NB VSS VSS sg13_hv_nmos w=2.75u l=2u ng=1
* IB1 WCDMA leg, 4.5 uA, so 7.25 uA in all, where op-amp 1's loaded unity gain binds
XMC1W IB1 CG2 NS1W VSS sg13_hv_nmos w=4.5u l=2u ng=1
XM1W NS1W NB VSS VSS sg13_hv_nmos w=4.5u l=2u ng=1
* IB3 WCDMA leg, 7.75 uA, so 10.5 uA in all, where THD across the band binds: at 9.5 uA
* op-amp 3's second stage left THD at 1 MHz at -64.97 dBc in the worst ff_hot sample
XMC3W IB3 CG2 NS3W VSS sg13_hv_nmos w=7.75u l=2u ng=1
XM3W NS3W NB VSS VSS sg13_hv_nmos w=7.75u l=2u ng=1
* IB2, 9.5 uA in WCDMA only, where THD across the band binds: op-amp 2's class-A second
* stage sets the third harmonic of tones near 1 MHz, which peaks at 1.2 MHz, and 9.25 uA
* left -64.81 dBc there in the worst ff_hot sample
XMC2 IB2 CG2 NS2 VSS sg13_hv_nmos w=9.5u l=2u ng=1
XM2 NS2 NB VSS VSS sg13_hv_nmos w=9.5u l=2u ng=1

* switch the WCDMA cascode gate, off in GSM and in power-down
XMT2N IREF PD2B CG2 VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMT2P IREF PD2 CG2 VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMD2 CG2 PD2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* power-down
* The IREF pull-down sinks the whole reference current, so IREF stays within a few
* millivolts of VSS instead of rising towards VDD. PDB is not needed here because
* every switch is an NMOS to VSS.
XMDR IREF PD VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMDB NB PD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

.ends bias
