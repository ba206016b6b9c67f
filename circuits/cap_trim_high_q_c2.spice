* High-Q C2 trim array

.subckt cap_trim_high_q_c2 A B T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS

* Unit 0.2933 pF, the high-Q C2's 29th part.
* Every unit is tuned on the whole filter with the drawn arrays, so that the codes
* picked at the three corners keep a spare code at each end. The switches' off
* capacitance and the wiring add 0.6 to 1.0 unit to the array at code 0000.
* Side from 1.5 fF/um2 and 40 aF/um of edge, on the generator's 10 nm grid.
* Top plates (PLUS) on B or a bit node, bottom plates (MINUS) on A, which keeps
* the bottom plates' substrate capacitance off B and the switch nodes.

* fixed part, 21 units
XCF1 B A cap_cmim w=13.93u l=13.93u
XCF2 B A cap_cmim w=13.93u l=13.93u
XCF3 B A cap_cmim w=13.93u l=13.93u
XCF4 B A cap_cmim w=13.93u l=13.93u
XCF5 B A cap_cmim w=13.93u l=13.93u
XCF6 B A cap_cmim w=13.93u l=13.93u
XCF7 B A cap_cmim w=13.93u l=13.93u
XCF8 B A cap_cmim w=13.93u l=13.93u
XCF9 B A cap_cmim w=13.93u l=13.93u
XCF10 B A cap_cmim w=13.93u l=13.93u
XCF11 B A cap_cmim w=13.93u l=13.93u
XCF12 B A cap_cmim w=13.93u l=13.93u
XCF13 B A cap_cmim w=13.93u l=13.93u
XCF14 B A cap_cmim w=13.93u l=13.93u
XCF15 B A cap_cmim w=13.93u l=13.93u
XCF16 B A cap_cmim w=13.93u l=13.93u
XCF17 B A cap_cmim w=13.93u l=13.93u
XCF18 B A cap_cmim w=13.93u l=13.93u
XCF19 B A cap_cmim w=13.93u l=13.93u
XCF20 B A cap_cmim w=13.93u l=13.93u
XCF21 B A cap_cmim w=13.93u l=13.93u

* bit 3, 8 units
XC3_1 N3 A cap_cmim w=13.93u l=13.93u
XC3_2 N3 A cap_cmim w=13.93u l=13.93u
XC3_3 N3 A cap_cmim w=13.93u l=13.93u
XC3_4 N3 A cap_cmim w=13.93u l=13.93u
XC3_5 N3 A cap_cmim w=13.93u l=13.93u
XC3_6 N3 A cap_cmim w=13.93u l=13.93u
XC3_7 N3 A cap_cmim w=13.93u l=13.93u
XC3_8 N3 A cap_cmim w=13.93u l=13.93u
* 10 um of NMOS a unit puts each bit's zero near 2.2 GHz at tt and 1.5 GHz at ss_cold
* (the 10 um T-gate is 251 and 319 Ohm), and every bit's switch scales with its units.
XS3N N3 T3 B VSS sg13_hv_nmos w=80u l=0.45u ng=8
* twice the NMOS width for the lower hole mobility, fingers of 10 um
XS3P N3 TB3 B VDD sg13_hv_pmos w=160u l=0.4u ng=16
* minimum hold switch, which ties an idle bit's plate to A so that it never floats
XH3N A TB3 N3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XH3P A T3 N3 VDD sg13_hv_pmos w=2u l=0.4u ng=1

* bit 2, 4 units
XC2_1 N2 A cap_cmim w=13.93u l=13.93u
XC2_2 N2 A cap_cmim w=13.93u l=13.93u
XC2_3 N2 A cap_cmim w=13.93u l=13.93u
XC2_4 N2 A cap_cmim w=13.93u l=13.93u
XS2N N2 T2 B VSS sg13_hv_nmos w=40u l=0.45u ng=4
XS2P N2 TB2 B VDD sg13_hv_pmos w=80u l=0.4u ng=8
XH2N A TB2 N2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XH2P A T2 N2 VDD sg13_hv_pmos w=2u l=0.4u ng=1

* bit 1, 2 units
XC1_1 N1 A cap_cmim w=13.93u l=13.93u
XC1_2 N1 A cap_cmim w=13.93u l=13.93u
XS1N N1 T1 B VSS sg13_hv_nmos w=20u l=0.45u ng=2
XS1P N1 TB1 B VDD sg13_hv_pmos w=40u l=0.4u ng=4
XH1N A TB1 N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XH1P A T1 N1 VDD sg13_hv_pmos w=2u l=0.4u ng=1

* bit 0, 1 unit
XC0_1 N0 A cap_cmim w=13.93u l=13.93u
XS0N N0 T0 B VSS sg13_hv_nmos w=10u l=0.45u ng=1
XS0P N0 TB0 B VDD sg13_hv_pmos w=20u l=0.4u ng=2
XH0N A TB0 N0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XH0P A T0 N0 VDD sg13_hv_pmos w=2u l=0.4u ng=1

* dummy ring around the array, both plates on VSS
XD1 VSS VSS cap_cmim w=13.93u l=13.93u
XD2 VSS VSS cap_cmim w=13.93u l=13.93u
XD3 VSS VSS cap_cmim w=13.93u l=13.93u
XD4 VSS VSS cap_cmim w=13.93u l=13.93u
XD5 VSS VSS cap_cmim w=13.93u l=13.93u
XD6 VSS VSS cap_cmim w=13.93u l=13.93u
XD7 VSS VSS cap_cmim w=13.93u l=13.93u
XD8 VSS VSS cap_cmim w=13.93u l=13.93u
XD9 VSS VSS cap_cmim w=13.93u l=13.93u
XD10 VSS VSS cap_cmim w=13.93u l=13.93u
XD11 VSS VSS cap_cmim w=13.93u l=13.93u
XD12 VSS VSS cap_cmim w=13.93u l=13.93u
XD13 VSS VSS cap_cmim w=13.93u l=13.93u
XD14 VSS VSS cap_cmim w=13.93u l=13.93u
XD15 VSS VSS cap_cmim w=13.93u l=13.93u
XD16 VSS VSS cap_cmim w=13.93u l=13.93u
XD17 VSS VSS cap_cmim w=13.93u l=13.93u
XD18 VSS VSS cap_cmim w=13.93u l=13.93u
XD19 VSS VSS cap_cmim w=13.93u l=13.93u
XD20 VSS VSS cap_cmim w=13.93u l=13.93u
XD21 VSS VSS cap_cmim w=13.93u l=13.93u
XD22 VSS VSS cap_cmim w=13.93u l=13.93u
XD23 VSS VSS cap_cmim w=13.93u l=13.93u
XD24 VSS VSS cap_cmim w=13.93u l=13.93u
XD25 VSS VSS cap_cmim w=13.93u l=13.93u
XD26 VSS VSS cap_cmim w=13.93u l=13.93u
XD27 VSS VSS cap_cmim w=13.93u l=13.93u
XD28 VSS VSS cap_cmim w=13.93u l=13.93u

.ends cap_trim_high_q_c2
