# shelgain build and checks

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
PYTHON_EXE ?= python3

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := ota bias clkgen network trim
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
SEQ := build/seq/seq.spice
TESTS := $(sort $(wildcard tests/test_*.tcl))
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout extracted picture test signoff check demo switches crossings flow datasheet clean
.PHONY: model-records model-transfer model-spectrum model-trim

all: netlists

netlists: $(NETLISTS) $(SEQ)

# Netlist one schematic at a time
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[pwd]/xschem" \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; exit 1; }
	@! grep -n 'IS MISSING' $@

# Synthesise seq and type it out as kit cells
build/seq/seq.v: rtl/seq.sv scripts/seq.ys
	TMPDIR=/tmp yosys -q -c scripts/seq.ys

$(SEQ): build/seq/seq.v scripts/verilog_to_spice.tcl
	tclsh scripts/verilog_to_spice.tcl build/seq/seq.v $@

# Draw the OTA in Magic, a flat GDS and .mag under build/layout
layout: build/layout/ota.gds

build/layout/ota.gds: layout/ota.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/ota.tcl </dev/null
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }
	klayout -b -r layout/extblock.py || { rm -f $@; exit 1; }

# Extract the drawn OTA and merge its fingers for the stage benches
extracted: build/extracted/ota_merged.spice

build/extracted/ota_merged.spice: build/layout/ota.gds build/netlist/ota.spice scripts/merge_fingers.tcl
	signoff extract layout/extract.toml ota
	tclsh scripts/merge_fingers.tcl build/extracted/ota.spice build/netlist/ota.spice $@

# Layout picture for the datasheet
picture: doc/ota_layout.png

doc/ota_layout.png: build/layout/ota.gds layout/picture.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

test: netlists layout
	@start=$$(date +%s); \
	for test in $(TESTS); do echo "== $$test"; tclsh $$test || exit 1; done; \
	echo "== tests/test_rules.py"; $(PYTHON_EXE) tests/test_rules.py || exit 1; \
	echo "== layout/rules.py on the drawn OTA"; $(PYTHON_EXE) layout/rules.py build/layout/ota.gds || exit 1; \
	echo "== tests took $$(( $$(date +%s) - start )) s"

signoff: netlists layout extracted
	@start=$$(date +%s); \
	for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done; \
	echo "== signoff took $$(( $$(date +%s) - start )) s"

check: test signoff

# The stage at typical with its main figures
demo: netlists
	signoff sim signoff/shelgain.toml sine --corner tt_1p20V_27C --samples 0
	signoff sim signoff/shelgain.toml step --corner tt_1p20V_27C --samples 0

# Switch on-resistance against the budget at slow, cold and low supply
switches: netlists
	signoff sim signoff/shelgain.toml switches --corner ss_1p08V_m40C --samples 0

# Each block's shortest bench at the crossings, recorded in doc/crossings.md
crossings: netlists extracted
	tclsh crossings/crossings.tcl

# seq through the stock OpenROAD flow, as the flow bench runs it
flow: $(SEQ)
	flow/run.sh

# Model parameters from the model bench at one corner
# Each model bench run holds two ngspice processes, so give make at most half the cores as -j.
MODEL_CORNERS := tt_1p20V_27C ss_1p08V_m40C ss_1p08V_125C ff_1p32V_m40C
MODEL_SOURCES := model/shelgain.sv model/replay.sv rtl/seq.sv scripts/model.tcl
temperature_tt_1p20V_27C := 27
temperature_ss_1p08V_m40C := -40
temperature_ss_1p08V_125C := 125
temperature_ff_1p32V_m40C := -40

.PRECIOUS: build/model/params_%.txt build/model/noise_%.log

build/model/params_%.txt: $(NETLISTS) $(SEQ) build/extracted/ota_merged.spice benches/model.tcl benches/sampling.spice benches/otaloop.spice $(MODEL_SOURCES)
	@mkdir -p build/model
	rm -rf build/model/run_$*
	signoff sim signoff/shelgain.toml model --corner $* --samples 0 --out build/model/run_$*
	cp build/model/run_$*/spec/model/$*/model_params.txt $@

# Noise bench at the corner's own temperature
build/model/noise_%.log: $(NETLISTS) build/extracted/ota_merged.spice benches/noise.spice
	@mkdir -p build/model
	rm -rf build/model/noise_$*
	signoff sim signoff/shelgain.toml noise --corner $* --samples 0 --at temp=$(temperature_$*) --out build/model/noise_$*
	cp build/model/noise_$*/spec/noise/$*_temp_*/run.log $@

# Long records through the model, recorded in doc/model_records.md
build/model/transfer_%.txt: build/model/params_%.txt scripts/model_records.tcl $(MODEL_SOURCES)
	tclsh scripts/model_records.tcl transfer $*

build/model/spectrum_%.txt: build/model/params_%.txt build/model/noise_%.log scripts/model_records.tcl $(MODEL_SOURCES)
	tclsh scripts/model_records.tcl spectrum $* build/model/noise_$*.log

build/model/trim_gain.txt: $(MODEL_CORNERS:%=build/model/params_%.txt) scripts/model_records.tcl $(MODEL_SOURCES)
	tclsh scripts/model_records.tcl trim

model-transfer: $(MODEL_CORNERS:%=build/model/transfer_%.txt)
model-spectrum: $(MODEL_CORNERS:%=build/model/spectrum_%.txt)
model-trim: build/model/trim_gain.txt
model-records: model-transfer model-spectrum model-trim

# Datasheet tables and plots from the runs in build/signoff and build/model
DATASHEET_COMMIT ?= $(shell git rev-parse --short HEAD)
MODEL_RUN ?= make model-records of commit $(DATASHEET_COMMIT)

datasheet:
	tclsh scripts/datasheet.tcl --commit $(DATASHEET_COMMIT) --model-run '$(MODEL_RUN)'

clean:
	rm -rf build
