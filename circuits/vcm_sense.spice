* Input common-mode sense

.subckt vcm_sense INP INN VCM VDD VSS PD PDB

* 100 kOhm each, w = 1 um
XRP INP SP VSS rppd w=1u l=389u b=0
XRN INN SN VSS rppd w=1u l=389u b=0

* open both resistors in power-down
* The switches sit at the VCM end, where the voltage barely moves, so their resistance
* stays constant. 2 um NMOS gives 1.2 kOhm at tt and 1.3 kOhm at ss_cold, near 1% of
* 100 kOhm and the same in both halves.
XSP SP VCM PDB PD VDD VSS tgate wn=2u wp=4u
XSN SN VCM PDB PD VDD VSS tgate wn=2u wp=4u

* hold VCM at VSS in power-down
* 2 um as in the op-amps' power-down, since it only empties 5 pF and then holds leakage
XMPD VCM PD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1

* VCM drives only the gates of the CMFB amplifiers, so it carries no DC current and
* needs no buffer. The 5 pF with the 50 kOhm source resistance puts a pole near
* 640 kHz, which takes the residue of resistor mismatch and gate kickback down
* by a further 15 dB at 3.5 MHz.
XCF VCM VSS cap_cmim w=57.68u l=57.68u

.ends vcm_sense
