PDK_ROOT ?= /opt/pdk
# the kit's magicrc finds its technology file through PDK_ROOT
export PDK_ROOT
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELLS := $(HD)/spice/sky130_fd_sc_hd.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3

# abc writes its scratch files under TMPDIR
export TMPDIR := /tmp

.PHONY: all main test unit signoff crossings drivers sine datasheet-plots flow netlist layout layout-png clean-netlist clean

all: netlist layout

# function bench at typical, plotted
main: netlist layout
	signoff sim signoff/dac.toml function --corner tt -j 1 --out build/main
	python3 benches/plot_function.py build/main/spec/function/tt build/function_tt.png
	@echo "plot: build/function_tt.png"

test: netlist layout unit signoff

unit:
	python3 -m unittest discover -s tests -v

# signoff exits 0 on PASS and OPEN (everything that fails is pending), 1 on FAIL
signoff: netlist layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
	done

# each block's shortest benches at the corners beyond the lock, outside CI
# nominal devices, because a crossing looks for a block that stops working
CROSSINGS := fs_hot sf_hot ss_high_supply ff_low_supply ff_hot ff_res_high ss_res_low
CROSSING_BENCHES := loop step startup powerdown linearity function inl_bow

crossings: netlist layout
	rm -rf build/crossings
	mkdir -p build/crossings
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo $$corner $$bench; done; done | \
		xargs -P $(JOBS) -n 2 sh -c 'signoff sim crossings/crossings.toml $$1 --corner $$0 --samples 0 -j 1 \
			--out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1 || \
			echo "run failed: $$0 $$1" >> build/crossings/failed.txt'
	@grep -h "^row \|^linearity \|^powerdown \|^inl_bow " build/crossings/*.log | tee build/crossings/rows.txt
	@if [ -s build/crossings/failed.txt ]; then cat build/crossings/failed.txt; exit 1; fi

# leg driver resistance at the five corners of the lock, outside CI
# the bench has no row, so signoff run leaves it out
DRIVER_CORNERS := tt ss_cold ss_hot ff_cold sf_cold
DRIVER_FIGURES := r_up_ohm r_down_ohm r_ratio i_up_ua i_down_ua i_leak_na
DRIVER_TITLES := pull-up (ohm)|pull-down (ohm)|ratio|sourced (uA)|sunk (uA)|off pull-up leakage (nA)

drivers:
	rm -rf build/drivers
	mkdir -p build/drivers
	@for corner in $(DRIVER_CORNERS); do \
		signoff sim signoff/dac.toml driver --corner $$corner -j 1 --out build/drivers/$$corner \
			> build/drivers/$$corner.log 2>&1 || { cat build/drivers/$$corner.log; exit 1; }; \
	done
	@awk -v bench=driver -v figures="$(DRIVER_FIGURES)" -v titles="$(DRIVER_TITLES)" -f benches/corner_table.awk \
		$(foreach corner,$(DRIVER_CORNERS),build/drivers/$(corner).log) > build/drivers/table.md
	@cat build/drivers/table.md

# transistor and model spectra of a full-scale sine at the five corners of the lock, outside CI
# the bench has no row, so signoff run leaves it out
SINE_CORNERS := tt ss_cold ss_hot ff_cold sf_cold
SINE_FIGURES := sfdr_dbc h2_dbc h3_dbc h4_dbc h5_dbc s_swing_mv model_sfdr_dbc model_h2_dbc model_h3_dbc
SINE_TITLES := SFDR (dBc)|h2 (dBc)|h3 (dBc)|h4 (dBc)|h5 (dBc)|s swing (mV)|model SFDR (dBc)|model h2 (dBc)|model h3 (dBc)

sine: netlist layout
	rm -rf build/sine
	mkdir -p build/sine
	@for corner in $(SINE_CORNERS); do echo $$corner; done | \
		xargs -P $(JOBS) -n 1 sh -c 'signoff sim signoff/dac.toml sine --corner $$0 -j 1 --out build/sine/$$0 \
			> build/sine/$$0.log 2>&1 || echo "run failed: $$0, see build/sine/$$0.log" >> build/sine/failed.txt'
	@if [ -s build/sine/failed.txt ]; then cat build/sine/failed.txt; exit 1; fi
	@awk -v bench=sine -v figures="$(SINE_FIGURES)" -v titles="$(SINE_TITLES)" -v format=%.1f \
		-f benches/corner_table.awk $(foreach corner,$(SINE_CORNERS),build/sine/$(corner).log) > build/sine/table.md
	@cat build/sine/table.md

# curves and noise of the datasheet at tt with nominal devices, outside CI
datasheet-plots: netlist layout
	rm -rf build/datasheet
	mkdir -p build/datasheet
	signoff sim signoff/dac.toml linearity --corner tt --samples 0 -j 1 --out build/datasheet/linearity
	signoff sim signoff/dac.toml step --corner tt -j 1 --out build/datasheet/step
	signoff sim signoff/dac.toml loop --corner tt --at code=1023 -j 1 --out build/datasheet/loop
	signoff sim signoff/dac.toml noise --corner tt -j 1 --out build/datasheet/noise | tee build/datasheet/noise.log
	signoff sim signoff/dac.toml model --corner tt -j 1 --out build/datasheet/model | tee build/datasheet/model.log
	python3 benches/plot_linearity.py build/datasheet/linearity/spec/linearity/tt doc/linearity_tt.png
	python3 benches/plot_step.py build/datasheet/step/spec/step/tt doc/step_tt.png
	python3 benches/plot_loop.py build/datasheet/loop/spec/loop/tt_code_1023* doc/loop_tt.png
	python3 benches/plot_spectrum.py build/datasheet/model/spec/model/tt doc/spectrum_tt.png

# the decoder through the stock openroad flow, as the decoder_flow bench runs it
flow:
	signoff sim signoff/dac.toml decoder_flow --corner tt -j 2 --out build/flow

# ladder layout, drawn by batch magic from the kit's device generators

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/ladder.gds

build/layout/ladder.gds: layout/ladder.tcl layout/leg_driver.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ladder.tcl > ladder.log 2>&1 || \
		{ tail -n 30 ladder.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# layout picture for the documents, through a python with the klayout module
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/ladder.gds doc/ladder_layout.png

# decoder netlist

netlist: build/decoder.spice

build/decoder.json: rtl/decoder.sv
	mkdir -p build
	yosys -q -l build/decoder_synth.log -p "read_slang $<; \
		synth -top decoder -flatten; \
		dfflibmap -dont_use *lpflow* -liberty $(LIBERTY); \
		abc -dont_use *lpflow* -liberty $(LIBERTY); \
		hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
		opt_clean; \
		stat -liberty $(LIBERTY); \
		write_json $@"

build/decoder.spice: build/decoder.json flow/spice_netlist.py
	python3 flow/spice_netlist.py $< $(CELLS) $@

clean-netlist:
	rm -f build/decoder.json build/decoder.spice build/decoder_synth.log

clean:
	rm -rf build
