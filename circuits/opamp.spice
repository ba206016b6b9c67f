* Two-stage fully differential op-amp

.subckt opamp VDD VSS INP INN OUTP OUTN SP SN VCM IBIAS PD PDB RCW CLAMP

* RCW high selects the nulling resistance of the WCDMA operating point, low that of
* the slower GSM one. CLAMP pulls the outputs low in its own right, apart from PD.

* bias reference, 10 uA drawn out of IBIAS by the bias block
* Vsg near 1.0 V at 10 uA keeps every mirror in strong inversion
XMB IBIAS IBIAS VDD VDD sg13_hv_pmos w=5u l=1u ng=1
* 10 uA leg for the NMOS bias of the CMFB tail
XMB2 NBIAS IBIAS VDD VDD sg13_hv_pmos w=5u l=1u ng=1
XMNB NBIAS NBIAS VSS VSS sg13_hv_nmos w=5u l=1u ng=1

* tail, 300 uA = 30 x 10 uA, from model/compensation.py (ID5 floor for gm1)
XM5 TAIL IBIAS VDD VDD sg13_hv_pmos w=150u l=1u ng=6

* input pair at gm/ID 15, gm1 2.25 mS at 150 uA a side (model/compensation.py)
* The gm1 floor is set by the dynamic range at ff_hot, not by 4 nV/rtHz alone.
* L = 0.5 um keeps Cgs small, so the feedback factor stays high
* 543 um a side, drawn as ten two-finger units each, interdigitated ABBA
XM1_1 O1N INP TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM1_2 O1N INP TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM1_3 O1N INP TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM1_4 O1N INP TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM1_5 O1N INP TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM1_6 O1N INP TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM1_7 O1N INP TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM1_8 O1N INP TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM1_9 O1N INP TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM1_10 O1N INP TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM2_1 O1P INN TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM2_2 O1P INN TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM2_3 O1P INN TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM2_4 O1P INN TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM2_5 O1P INN TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM2_6 O1P INN TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM2_7 O1P INN TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM2_8 O1P INN TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM2_9 O1P INN TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2
XM2_10 O1P INN TAIL TAIL sg13_hv_pmos w=54.3u l=0.5u ng=2

* first-stage loads, diode-connected for common mode through RCM only
* Sized to mirror 150 uA into M13/M14 at 375 uA with each at its own drain voltage
* (model/compensation.py), and the widest of the equal-power placements for offset.
XM3 O1N CMG VSS VSS sg13_hv_nmos w=42.9u l=1u ng=2
XM4 O1P CMG VSS VSS sg13_hv_nmos w=42.9u l=1u ng=2
* 100 kOhm each, twice the first stage's own output resistance (49 kOhm at tt),
* so the first stage keeps two thirds of its gain (R1 32.7 kOhm, model/compensation.py)
* 384 um each, drawn as eight straight units in series
XRCM1_1 O1N RCM1_1 VSS rppd w=1u l=48u b=0
XRCM1_2 RCM1_1 RCM1_2 VSS rppd w=1u l=48u b=0
XRCM1_3 RCM1_2 RCM1_3 VSS rppd w=1u l=48u b=0
XRCM1_4 RCM1_3 RCM1_4 VSS rppd w=1u l=48u b=0
XRCM1_5 RCM1_4 RCM1_5 VSS rppd w=1u l=48u b=0
XRCM1_6 RCM1_5 RCM1_6 VSS rppd w=1u l=48u b=0
XRCM1_7 RCM1_6 RCM1_7 VSS rppd w=1u l=48u b=0
XRCM1_8 RCM1_7 CMG VSS rppd w=1u l=48u b=0
XRCM2_1 O1P RCM2_1 VSS rppd w=1u l=48u b=0
XRCM2_2 RCM2_1 RCM2_2 VSS rppd w=1u l=48u b=0
XRCM2_3 RCM2_2 RCM2_3 VSS rppd w=1u l=48u b=0
XRCM2_4 RCM2_3 RCM2_4 VSS rppd w=1u l=48u b=0
XRCM2_5 RCM2_4 RCM2_5 VSS rppd w=1u l=48u b=0
XRCM2_6 RCM2_5 RCM2_6 VSS rppd w=1u l=48u b=0
XRCM2_7 RCM2_6 RCM2_7 VSS rppd w=1u l=48u b=0
XRCM2_8 RCM2_7 CMG VSS rppd w=1u l=48u b=0

* second stage, 375 uA a side and gm2 2.68 mS from model/compensation.py (ID12 floor)
XM13 OUTP O1N VSS VSS sg13_hv_nmos w=103.4u l=1u ng=4
XM14 OUTN O1P VSS VSS sg13_hv_nmos w=103.4u l=1u ng=4
* current-source loads, 18.75 x the 20 uA CMFB diode for 375 uA
* L = 0.5 um quarters the gate area on CMFBO, which sets the CMFB loop's second pole
XM11 OUTP CMFBO VDD VDD sg13_hv_pmos w=75u l=0.5u ng=4
XM12 OUTN CMFBO VDD VDD sg13_hv_pmos w=75u l=0.5u ng=4

* Miller compensation, Cc 2.97 pF, and Rc 820 Ohm in WCDMA and 2.0 kOhm in GSM, from
* model/compensation.py. Rc is XRC in parallel with XRW, whose switch opens in GSM.
* At the GSM bias 1/gm2 rises above 820 Ohm, and 2.0 kOhm puts the zero back at the
* unity-gain frequency, which holds the GSM margin with no added Cc.
* Cc is 44.5 um square, drawn as four 22.25 um units, since a unit stops at 30 um
* 2.0 kOhm with its 35 Ohm of heads
XRC1 O1N CZN VSS rppd w=2u l=15.19u b=0
* 1.30 kOhm, which with its switch in series brings the pair to 820 Ohm
XRW1 O1N RW1 VSS rppd w=2u l=9.76u b=0
* CZN sits near 0.8 V, so 20 um at Vgs 2.2 V gives about 94 Ohm, 7% of its branch
XMW1 RW1 RCW CZN VSS sg13_hv_nmos w=20u l=0.45u ng=2
XCC1_1 CZN OUTP cap_cmim w=22.25u l=22.25u
XCC1_2 CZN OUTP cap_cmim w=22.25u l=22.25u
XCC1_3 CZN OUTP cap_cmim w=22.25u l=22.25u
XCC1_4 CZN OUTP cap_cmim w=22.25u l=22.25u
XRC2 O1P CZP VSS rppd w=2u l=15.19u b=0
XRW2 O1P RW2 VSS rppd w=2u l=9.76u b=0
XMW2 RW2 RCW CZP VSS sg13_hv_nmos w=20u l=0.45u ng=2
XCC2_1 CZP OUTN cap_cmim w=22.25u l=22.25u
XCC2_2 CZP OUTN cap_cmim w=22.25u l=22.25u
XCC2_3 CZP OUTN cap_cmim w=22.25u l=22.25u
XCC2_4 CZP OUTN cap_cmim w=22.25u l=22.25u

* CMFB sense, 30 kOhm a side with 0.15 pF bypass
* 115 um each, drawn as four straight units in series
XRS1_1 SP RS1_1 VSS rppd w=1u l=28.75u b=0
XRS1_2 RS1_1 RS1_2 VSS rppd w=1u l=28.75u b=0
XRS1_3 RS1_2 RS1_3 VSS rppd w=1u l=28.75u b=0
XRS1_4 RS1_3 SENSE VSS rppd w=1u l=28.75u b=0
XRS2_1 SN RS2_1 VSS rppd w=1u l=28.75u b=0
XRS2_2 RS2_1 RS2_2 VSS rppd w=1u l=28.75u b=0
XRS2_3 RS2_2 RS2_3 VSS rppd w=1u l=28.75u b=0
XRS2_4 RS2_3 SENSE VSS rppd w=1u l=28.75u b=0
XCS1 SP SENSE cap_cmim w=10u l=10u
XCS2 SN SENSE cap_cmim w=10u l=10u

* CMFB error amplifier, 40 uA tail, 4 x the NBIAS diode
* 80 um at 20 uA a side runs the pair near weak inversion. The higher gm/ID raises
* the common-mode loop gain about 1.6 times against the second stage's square-law
* current under a full-scale tone, which dipped the output common mode 30 mV at tt
* with 20 um pairs and now dips it 19 mV.
XM15 DA SENSE CTAIL VSS sg13_hv_nmos w=80u l=1u ng=8
XM16 CMFBO VCM CTAIL VSS sg13_hv_nmos w=80u l=1u ng=8
XM17 CTAIL NBIAS VSS VSS sg13_hv_nmos w=20u l=1u ng=2
* diodes at the density of M11 and M12, so CMFBO mirrors 18.75 times into them
XM18 DA DA VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XM19 CMFBO CMFBO VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1

* power-down
XMP1 IBIAS PDB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP2 CMFBO PDB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMP3 DA PDB VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1
XMN1 NBIAS PD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMN2 CMG PD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* Pull the tail low when idle, since with M5 and the pair off it has no DC path.
XMN5 TAIL PD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
* Output pull-downs on their own port. The filter drives CLAMP on the first two
* op-amps, whose outputs and networks have no other DC path once their mode switches
* open, and ties it low on the last, whose outputs then go high-impedance in
* power-down so that the PGA's input keeps its level and carries no current.
XMN3 OUTP CLAMP VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMN4 OUTN CLAMP VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

.ends opamp
