* Mode, trim and power-down control

.subckt ctrl VDD VSS MODE TRIM3 TRIM2 TRIM1 TRIM0 PD T3 T2 T1 T0 TB3 TB2 TB1 TB0 WC WCB GS GSB
+ PDO PDOB PD2 PD2B

* Output stages are 10 um NMOS and 20 um PMOS, which give a 10-90% edge near 5 ns
* into 5 pF at ss_cold and 3.0 V against a 20 ns limit. The margin is kept because
* T3 and TB3 carry the bit 3 switch gates of every trim array, about 5.4 pF and
* 7.7 pF for the arrays in place now, before wiring.

* trim bit 3
XMNI3 A3 TRIM3 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMPI3 A3 TRIM3 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMNM3 B3 A3 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMPM3 B3 A3 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1
XMNT3 T3 A3 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPT3 T3 A3 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMNTB3 TB3 B3 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPTB3 TB3 B3 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2

* trim bit 2
XMNI2 A2 TRIM2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMPI2 A2 TRIM2 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMNM2 B2 A2 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMPM2 B2 A2 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1
XMNT2 T2 A2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPT2 T2 A2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMNTB2 TB2 B2 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPTB2 TB2 B2 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2

* trim bit 1
XMNI1 A1 TRIM1 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMPI1 A1 TRIM1 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMNM1 B1 A1 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMPM1 B1 A1 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1
XMNT1 T1 A1 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPT1 T1 A1 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMNTB1 TB1 B1 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPTB1 TB1 B1 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2

* trim bit 0
XMNI0 A0 TRIM0 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMPI0 A0 TRIM0 VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMNM0 B0 A0 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMPM0 B0 A0 VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1
XMNT0 T0 A0 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPT0 T0 A0 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMNTB0 TB0 B0 VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPTB0 TB0 B0 VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2

* mode, GSM when MODE is high
XMNIM AM MODE VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMPIM AM MODE VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMNMM BM AM VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMPMM BM AM VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1

* power-down
XMNIP AP PD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMPIP AP PD VDD VDD sg13_hv_pmos w=4u l=0.4u ng=1
XMNMP BP AP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMPMP BP AP VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1
XMNPDO PDO AP VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPPDO PDO AP VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMNPDOB PDOB BP VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPPDOB PDOB BP VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2

* WCDMA switches, NOR of MODE and PD
* Both sets of mode switches open in power-down, so that the input pins have no
* DC path into the filter while the op-amps hold their outputs at VSS.
* NOR pull-downs at the 4 um of the middle inverters
XMNW1 NW BM VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMNW2 NW BP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* series PMOS pair at twice the inverter width
XMPW1 NWS BP VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMPW2 NW BM NWS VDD sg13_hv_pmos w=16u l=0.4u ng=2
* inverter at the middle inverters' 4 um and 8 um
XMNMW BW NW VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMPMW BW NW VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1
XMNWC WC BW VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPWC WC BW VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMNWCB WCB NW VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPWCB WCB NW VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2

* GSM switches, NOR of the inverted MODE and PD
* NOR pull-downs at the 4 um of the middle inverters
XMNG1 NG AM VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMNG2 NG BP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* series PMOS pair at twice the inverter width
XMPG1 NGS BP VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMPG2 NG AM NGS VDD sg13_hv_pmos w=16u l=0.4u ng=2
* inverter at the middle inverters' 4 um and 8 um
XMNMG BG NG VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMPMG BG NG VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1
XMNGS GS BG VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPGS GS BG VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMNGSB GSB NG VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPGSB GSB NG VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2

* power-down of the middle section, PD or MODE
XMNR1 NR BP VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMNR2 NR BM VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
* series PMOS pair at twice the inverter width
XMPR1 NRS BP VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMPR2 NR BM NRS VDD sg13_hv_pmos w=16u l=0.4u ng=2
XMNMR BR NR VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1
XMPMR BR NR VDD VDD sg13_hv_pmos w=8u l=0.4u ng=1
XMNPD2 PD2 NR VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPPD2 PD2 NR VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2
XMNPD2B PD2B BR VSS VSS sg13_hv_nmos w=10u l=0.45u ng=1
XMPPD2B PD2B BR VDD VDD sg13_hv_pmos w=20u l=0.4u ng=2

.ends ctrl
