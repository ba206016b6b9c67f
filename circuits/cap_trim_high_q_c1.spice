* High-Q half C1 trim array

.subckt cap_trim_high_q_c1 A B T3 T2 T1 T0 TB3 TB2 TB1 TB0 VDD VSS

* Unit 1.382 pF, half of the high-Q C1 unit, drawn as two 0.691 pF squares because the
* generator stops at 30 um a side.
* Every unit is tuned on the whole filter with the drawn arrays, so that the codes
* picked at the three corners keep a spare code at each end. The switches' off
* capacitance and the wiring add 0.6 to 1.0 unit to the array at code 0000.
* Side from 1.5 fF/um2 and 40 aF/um of edge, on the generator's 10 nm grid.
* Top plates (PLUS) on B or a bit node, bottom plates (MINUS) on A, which keeps
* the bottom plates' substrate capacitance off B and the switch nodes.

* fixed part, 21 units
XCF1a B A cap_cmim w=21.41u l=21.41u
XCF1b B A cap_cmim w=21.41u l=21.41u
XCF2a B A cap_cmim w=21.41u l=21.41u
XCF2b B A cap_cmim w=21.41u l=21.41u
XCF3a B A cap_cmim w=21.41u l=21.41u
XCF3b B A cap_cmim w=21.41u l=21.41u
XCF4a B A cap_cmim w=21.41u l=21.41u
XCF4b B A cap_cmim w=21.41u l=21.41u
XCF5a B A cap_cmim w=21.41u l=21.41u
XCF5b B A cap_cmim w=21.41u l=21.41u
XCF6a B A cap_cmim w=21.41u l=21.41u
XCF6b B A cap_cmim w=21.41u l=21.41u
XCF7a B A cap_cmim w=21.41u l=21.41u
XCF7b B A cap_cmim w=21.41u l=21.41u
XCF8a B A cap_cmim w=21.41u l=21.41u
XCF8b B A cap_cmim w=21.41u l=21.41u
XCF9a B A cap_cmim w=21.41u l=21.41u
XCF9b B A cap_cmim w=21.41u l=21.41u
XCF10a B A cap_cmim w=21.41u l=21.41u
XCF10b B A cap_cmim w=21.41u l=21.41u
XCF11a B A cap_cmim w=21.41u l=21.41u
XCF11b B A cap_cmim w=21.41u l=21.41u
XCF12a B A cap_cmim w=21.41u l=21.41u
XCF12b B A cap_cmim w=21.41u l=21.41u
XCF13a B A cap_cmim w=21.41u l=21.41u
XCF13b B A cap_cmim w=21.41u l=21.41u
XCF14a B A cap_cmim w=21.41u l=21.41u
XCF14b B A cap_cmim w=21.41u l=21.41u
XCF15a B A cap_cmim w=21.41u l=21.41u
XCF15b B A cap_cmim w=21.41u l=21.41u
XCF16a B A cap_cmim w=21.41u l=21.41u
XCF16b B A cap_cmim w=21.41u l=21.41u
XCF17a B A cap_cmim w=21.41u l=21.41u
XCF17b B A cap_cmim w=21.41u l=21.41u
XCF18a B A cap_cmim w=21.41u l=21.41u
XCF18b B A cap_cmim w=21.41u l=21.41u
XCF19a B A cap_cmim w=21.41u l=21.41u
XCF19b B A cap_cmim w=21.41u l=21.41u
XCF20a B A cap_cmim w=21.41u l=21.41u
XCF20b B A cap_cmim w=21.41u l=21.41u
XCF21a B A cap_cmim w=21.41u l=21.41u
XCF21b B A cap_cmim w=21.41u l=21.41u

* bit 3, 8 units
XC3_1a N3 A cap_cmim w=21.41u l=21.41u
XC3_1b N3 A cap_cmim w=21.41u l=21.41u
XC3_2a N3 A cap_cmim w=21.41u l=21.41u
XC3_2b N3 A cap_cmim w=21.41u l=21.41u
XC3_3a N3 A cap_cmim w=21.41u l=21.41u
XC3_3b N3 A cap_cmim w=21.41u l=21.41u
XC3_4a N3 A cap_cmim w=21.41u l=21.41u
XC3_4b N3 A cap_cmim w=21.41u l=21.41u
XC3_5a N3 A cap_cmim w=21.41u l=21.41u
XC3_5b N3 A cap_cmim w=21.41u l=21.41u
XC3_6a N3 A cap_cmim w=21.41u l=21.41u
XC3_6b N3 A cap_cmim w=21.41u l=21.41u
XC3_7a N3 A cap_cmim w=21.41u l=21.41u
XC3_7b N3 A cap_cmim w=21.41u l=21.41u
XC3_8a N3 A cap_cmim w=21.41u l=21.41u
XC3_8b N3 A cap_cmim w=21.41u l=21.41u
* 80 um of NMOS a unit puts each bit's zero near 3.7 GHz at tt and 2.6 GHz at ss_cold
* (the 10 um T-gate is 251 and 319 Ohm), and every bit's switch scales with its units.
XS3N N3 T3 B VSS sg13_hv_nmos w=640u l=0.45u ng=64
* twice the NMOS width for the lower hole mobility, fingers of 10 um
XS3P N3 TB3 B VDD sg13_hv_pmos w=1280u l=0.4u ng=128
* minimum hold switch, which ties an idle bit's plate to A so that it never floats
XH3N A TB3 N3 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XH3P A T3 N3 VDD sg13_hv_pmos w=2u l=0.4u ng=1

* bit 2, 4 units
XC2_1a N2 A cap_cmim w=21.41u l=21.41u
XC2_1b N2 A cap_cmim w=21.41u l=21.41u
XC2_2a N2 A cap_cmim w=21.41u l=21.41u
XC2_2b N2 A cap_cmim w=21.41u l=21.41u
XC2_3a N2 A cap_cmim w=21.41u l=21.41u
XC2_3b N2 A cap_cmim w=21.41u l=21.41u
XC2_4a N2 A cap_cmim w=21.41u l=21.41u
XC2_4b N2 A cap_cmim w=21.41u l=21.41u
XS2N N2 T2 B VSS sg13_hv_nmos w=320u l=0.45u ng=32
XS2P N2 TB2 B VDD sg13_hv_pmos w=640u l=0.4u ng=64
XH2N A TB2 N2 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XH2P A T2 N2 VDD sg13_hv_pmos w=2u l=0.4u ng=1

* bit 1, 2 units
XC1_1a N1 A cap_cmim w=21.41u l=21.41u
XC1_1b N1 A cap_cmim w=21.41u l=21.41u
XC1_2a N1 A cap_cmim w=21.41u l=21.41u
XC1_2b N1 A cap_cmim w=21.41u l=21.41u
XS1N N1 T1 B VSS sg13_hv_nmos w=160u l=0.45u ng=16
XS1P N1 TB1 B VDD sg13_hv_pmos w=320u l=0.4u ng=32
XH1N A TB1 N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XH1P A T1 N1 VDD sg13_hv_pmos w=2u l=0.4u ng=1

* bit 0, 1 unit
XC0_1a N0 A cap_cmim w=21.41u l=21.41u
XC0_1b N0 A cap_cmim w=21.41u l=21.41u
XS0N N0 T0 B VSS sg13_hv_nmos w=80u l=0.45u ng=8
XS0P N0 TB0 B VDD sg13_hv_pmos w=160u l=0.4u ng=16
XH0N A TB0 N0 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XH0P A T0 N0 VDD sg13_hv_pmos w=2u l=0.4u ng=1

* dummy ring around the array, both plates on VSS
XD1 VSS VSS cap_cmim w=21.41u l=21.41u
XD2 VSS VSS cap_cmim w=21.41u l=21.41u
XD3 VSS VSS cap_cmim w=21.41u l=21.41u
XD4 VSS VSS cap_cmim w=21.41u l=21.41u
XD5 VSS VSS cap_cmim w=21.41u l=21.41u
XD6 VSS VSS cap_cmim w=21.41u l=21.41u
XD7 VSS VSS cap_cmim w=21.41u l=21.41u
XD8 VSS VSS cap_cmim w=21.41u l=21.41u
XD9 VSS VSS cap_cmim w=21.41u l=21.41u
XD10 VSS VSS cap_cmim w=21.41u l=21.41u
XD11 VSS VSS cap_cmim w=21.41u l=21.41u
XD12 VSS VSS cap_cmim w=21.41u l=21.41u
XD13 VSS VSS cap_cmim w=21.41u l=21.41u
XD14 VSS VSS cap_cmim w=21.41u l=21.41u
XD15 VSS VSS cap_cmim w=21.41u l=21.41u
XD16 VSS VSS cap_cmim w=21.41u l=21.41u
XD17 VSS VSS cap_cmim w=21.41u l=21.41u
XD18 VSS VSS cap_cmim w=21.41u l=21.41u
XD19 VSS VSS cap_cmim w=21.41u l=21.41u
XD20 VSS VSS cap_cmim w=21.41u l=21.41u
XD21 VSS VSS cap_cmim w=21.41u l=21.41u
XD22 VSS VSS cap_cmim w=21.41u l=21.41u
XD23 VSS VSS cap_cmim w=21.41u l=21.41u
XD24 VSS VSS cap_cmim w=21.41u l=21.41u
XD25 VSS VSS cap_cmim w=21.41u l=21.41u
XD26 VSS VSS cap_cmim w=21.41u l=21.41u
XD27 VSS VSS cap_cmim w=21.41u l=21.41u
XD28 VSS VSS cap_cmim w=21.41u l=21.41u
XD29 VSS VSS cap_cmim w=21.41u l=21.41u
XD30 VSS VSS cap_cmim w=21.41u l=21.41u
XD31 VSS VSS cap_cmim w=21.41u l=21.41u
XD32 VSS VSS cap_cmim w=21.41u l=21.41u
XD33 VSS VSS cap_cmim w=21.41u l=21.41u
XD34 VSS VSS cap_cmim w=21.41u l=21.41u
XD35 VSS VSS cap_cmim w=21.41u l=21.41u
XD36 VSS VSS cap_cmim w=21.41u l=21.41u
XD37 VSS VSS cap_cmim w=21.41u l=21.41u
XD38 VSS VSS cap_cmim w=21.41u l=21.41u
XD39 VSS VSS cap_cmim w=21.41u l=21.41u
XD40 VSS VSS cap_cmim w=21.41u l=21.41u

.ends cap_trim_high_q_c1
