# kasdual-txfilter

PYTHON ?= python3
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
MAGIC_RC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CAP_TRIM_CELLS := cap_trim_real_pole cap_trim_low_q_c1 cap_trim_low_q_c2 cap_trim_high_q_c1 cap_trim_high_q_c2
NETWORK_CELLS := real_pole_net biquad_low_q_net biquad_high_q_net

.PHONY: sim test unit signoff model compensation gsm-thd thd-codes thd-band crossings plots layout extract layout-plot clean

# whole filter at typical, no mismatch samples
sim: extract
	signoff sim signoff/txfilter.toml trim --corner tt --samples 0

# project tests, then the layouts, the arrays' extraction and sign-off of every configuration
test: unit signoff

unit: model
	$(PYTHON) -m pytest -v tests

signoff: extract model
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; exit $$status

# real-number model, built by Verilator for the model bench
MODEL_SOURCES := model/txfilter_model.sv model/tone_main.cpp

model: build/model/Vtxfilter_model

build/model/Vtxfilter_model: $(MODEL_SOURCES)
	mkdir -p build/model
	verilator --cc --exe --build -O3 -Wall -Wno-DECLFILENAME --top-module txfilter_model \
		-Mdir build/model -CFLAGS -O2 $(MODEL_SOURCES) > build/model/verilator.log 2>&1 \
		|| { tail -40 build/model/verilator.log; exit 1; }
	@echo "model: built build/model/Vtxfilter_model (Verilator's log in build/model/verilator.log)"

compensation:
	$(PYTHON) model/compensation.py

# GSM distortion at 100 kHz, slow and cold, where the high-Q input switch is weakest
gsm-thd: extract
	signoff sim signoff/txfilter.toml thd_gsm --corner ss_cold

# THD, HD2 and HD3 at every trim code, typical and fast-hot, then THD against code for the datasheet
thd-codes: extract
	signoff sim signoff/txfilter.toml thd_codes --corner tt,ff_hot --samples 0 --out build/thd_codes
	$(PYTHON) benches/plot_datasheet.py --thd-codes build/thd_codes doc

# THD, HD2 and HD3 across the band at each corner's trimmed code, and two-tone intermodulation,
# then THD against tone for the datasheet
thd-band: extract
	signoff sim signoff/txfilter.toml thd_band --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/thd_band
	$(PYTHON) benches/plot_datasheet.py --thd-band build/thd_band doc

# every bench once at the crossings that CI does not run
crossings: extract
	signoff sim benches/crossings.toml opamp opamp_roots loop thd thd_gsm startup dc_points trim model \
		--corner ss_hot,ff_cold,ss_bcs,ff_wcs,ff_hot_low,sf,fs --samples 0 --out build/crossings

# datasheet plots: both modes' responses, cutoff against code, the worst loop and the noise,
# and the runs behind the datasheet's tables
plots: extract model
	signoff sim signoff/txfilter.toml trim loop opamp opamp_roots model power --corner tt,ss_cold,ff_hot \
		--samples 0 --out build/plots \
		|| echo "plots: signoff sim exited non-zero (rows judged at corners they don't hold at, or a failed bench)"
	$(PYTHON) benches/plot_datasheet.py build/plots doc

# op-amp, capacitor trim array and section network layouts from the Magic scripts, with
# EXTBlock added to the resistors of the op-amp and the networks
layout:
	rm -f build/layout/opamp.gds
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/opamp.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -40 build/layout/magic.log; exit 1; }
	test -s build/layout/opamp.gds || { tail -40 build/layout/magic.log; exit 1; }
	@echo "layout: wrote build/layout/opamp.gds (Magic's log in build/layout/magic.log)"
	$(PYTHON_KLAYOUT) layout/add_extblock.py build/layout/opamp.gds
	rm -f $(CAP_TRIM_CELLS:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/cap_trim.tcl < /dev/null > build/layout/cap_trim.log 2>&1 \
		|| { tail -40 build/layout/cap_trim.log; exit 1; }
	for cell in $(CAP_TRIM_CELLS); do \
		test -s build/layout/$$cell.gds || { tail -40 build/layout/cap_trim.log; exit 1; }; \
	done
	@echo "layout: wrote the cap_trim cells in build/layout (Magic's log in build/layout/cap_trim.log)"
	rm -f $(NETWORK_CELLS:%=build/layout/%.gds)
	for cell in $(NETWORK_CELLS); do \
		NETWORK=$$cell magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/networks.tcl < /dev/null \
			> build/layout/$$cell.log 2>&1 || { tail -40 build/layout/$$cell.log; exit 1; }; \
		test -s build/layout/$$cell.gds || { tail -40 build/layout/$$cell.log; exit 1; }; \
	done
	@echo "layout: wrote the section networks in build/layout (Magic's logs in build/layout/NETWORK.log)"
	$(PYTHON_KLAYOUT) layout/add_extblock.py $(NETWORK_CELLS:%=build/layout/%.gds)

# networks, with their arrays, extracted by Magic, then each switch's parallel fingers
# merged into one device, for the whole-filter benches
extract: layout
	signoff extract signoff/networks.toml $(NETWORK_CELLS) > build/layout/extract.log 2>&1 \
		|| { tail -40 build/layout/extract.log; exit 1; }
	mkdir -p build/merged
	for cell in $(NETWORK_CELLS); do \
		$(PYTHON) layout/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

# pictures of the op-amp, one trim array and the three networks for the documents
layout-plot: layout
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/opamp.gds doc/opamp_layout.png
	$(PYTHON_KLAYOUT) layout/plot_layout.py build/layout/cap_trim_real_pole.gds doc/cap_trim_layout.png
	$(PYTHON_KLAYOUT) layout/plot_layout.py $(NETWORK_CELLS:%=build/layout/%.gds) doc/networks_layout.png

clean:
	rm -rf build
