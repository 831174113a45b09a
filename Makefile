TCLSH ?= tclsh
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The benches' post scripts and the measurement helpers run "python3", so the venv goes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all venv test test-python test-tcl signoff check filter-tt clean

all: venv

# PYTHON ENVIRONMENT
venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q numpy scipy pytest
	touch $@

# TESTS
test: test-python test-tcl

test-python: venv
	$(PYTHON) -m pytest -q tests

test-tcl:
	$(TCLSH) tests/all.tcl

# SIGN-OFF
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: all test signoff

# VERILOG-A MODEL
.PHONY: model
model: build/model/amaf.osdi

build/model/amaf.osdi: model/amaf.va
	mkdir -p build/model
	openvaf $< -o $@

# LAYOUT
# Always redrawn: the script is quick, and a fault build must never find a stale GDS.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# the EDA Python carries KLayout's module on this kind of machine; plain python3 elsewhere
PYTHON_EXE ?= $(firstword $(wildcard /opt/eda/bin/python3) python3)

.PHONY: layout layout-plot
layout:
	rm -rf build/layout build/gds/amaf_gm.gds && mkdir -p build/layout build/gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/amaf_gm.tcl > magic.log 2>&1 </dev/null
	$(PYTHON_EXE) layout/finish.py build/layout/amaf_gm.gds build/gds/amaf_gm.gds

# Every configuration of kind analog reads the GDS, and signoff/amaf.toml simulates the
# extraction with its fingers merged
.PHONY: extracted
extracted: layout
	signoff extract signoff/amaf_gm.toml amaf_gm
	python3 scripts/merge_fingers.py build/extracted/amaf_gm.spice build/extracted/amaf_gm_merged.spice

signoff: layout extracted model

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/amaf_gm.gds doc/amaf_gm_layout.png

# RECORDS OUTSIDE CI
# Each runs its benches with signoff sim, JOBS at a time, and writes its record into doc/.
OFFCI := signoff/offci/amaf_offci.toml
JOBS ?= 4
CROSSINGS := ss_cold_36 ff_hot_30 ss_hot_bcs ff_hot_wcs sf_hot fs_hot
CROSSING_BENCHES := gm stability startup tuning range filter
LOCKED_CORNERS := tt ss_hot ss_cold ff_cold
PROCESS_CORNERS := tt ss_hot ff_cold ff_hot_wcs sf_hot fs_hot
SIM_EACH = xargs -P $(JOBS) -n 3 sh -c 'echo "$$1 at $$2"; \
  signoff sim $(OFFCI) $$1 --corner $$2 --samples 0 --out build/$$0/$$1-$$2 \
  > build/$$0/$$1__$$2.log 2>&1; true'
RECORD = python3 scripts/records.py --run "make $@ of $$(date +%F) on commit $$(git rev-parse --short HEAD)"

.PHONY: crossings ramps ramps-record drift second-caps code-step model-records range-powerup
crossings: venv extracted model
	rm -rf build/crossings && mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo crossings $$bench $$corner; done; done | $(SIM_EACH)
	$(RECORD) rows build/crossings/*__*.log --config $(OFFCI) --out doc/corner_crossings.rst \
	  --title "Corner crossings" \
	  --intro "Each block's shortest bench was run by make crossings with signoff sim at six corners outside the locked four, on the netlists that sign-off simulates."

ramps: venv extracted model
	rm -rf build/ramps && mkdir -p build/ramps
	for corner in $(LOCKED_CORNERS); do for bench in ramps ramp_slow; do \
	  echo ramps $$bench $$corner; done; done | $(SIM_EACH)
	$(MAKE) --no-print-directory ramps-record

# The record alone, from the logs in build/ramps; RAMPS_VOID may name figures that the bench of
# those runs measured wrongly (--void FIGURE=REASON), which the record then marks not valid.
RAMPS_VOID ?=
ramps-record:
	python3 scripts/records.py --run "make ramps of $$(date +%F) on commit $$(git rev-parse --short HEAD)" \
	  figures build/ramps/*__*.log --config $(OFFCI) --out doc/startup_ramps.rst $(RAMPS_VOID) \
	  --title "Start-up on supply ramps" \
	  --intro "The whole filter was powered up by make ramps from supply ramps of 1 us, 1 ms and 10 ms with the input at vref and Vcal held at 1.625 V, the middle of code 4. Each ramp reports the code reached, vbg, the output common mode and the time after the end of the ramp for the common mode to settle within 20 mV (negative where it settled before the supply reached its final value)."

drift: venv extracted model
	rm -rf build/drift && mkdir -p build/drift
	for corner in $(PROCESS_CORNERS); do echo drift drift $$corner; done | $(SIM_EACH)
	$(RECORD) figures build/drift/drift__*.log --config $(OFFCI) --out doc/temperature_drift.rst \
	  --title "Cutoff over temperature" \
	  --intro "Each part was trimmed by make drift at 3.3 V and 27 C, and its cutoff was then measured in both ranges at 0, 27 and 70 C with Vcal held, at the corner's process, supply and passives (the corner's own temperature in the table below is not used). drift_full_pct and drift_half_pct are the signed changes of largest magnitude from 27 C."

second-caps: venv extracted model
	rm -rf build/second_caps && mkdir -p build/second_caps
	for corner in $(LOCKED_CORNERS); do echo second_caps second_caps $$corner; done | $(SIM_EACH)
	$(RECORD) figures build/second_caps/second_caps__*.log --config $(OFFCI) \
	  --out doc/second_capacitors.rst --title "Full range with and without the half-range capacitors" \
	  --intro "make second-caps trimmed each part at 3.3 V and 27 C and ran the whole filter in full range at the corner with Vcal held, with the ladder as drawn, with its floating second capacitors (C2 and C4) taken out of a copy of it and with every half-range capacitor taken out (switches and keepers kept). The ripple without the floating capacitors must agree within 0.02 dB. The grounded half-range capacitors move the response, because the full-range elements are drawn less what their off bottom-plate switches hang on the node."

model-records: venv extracted model
	rm -rf build/model_records && mkdir -p build/model_records
	for corner in $(LOCKED_CORNERS); do echo model_records model_records $$corner; done | $(SIM_EACH)
	$(RECORD) figures build/model_records/model_records__*.log --config $(OFFCI) \
	  --out doc/model_records.rst --title "Model records" \
	  --intro "make model-records trimmed each part at 3.3 V and 27 C (vcal_v, with the trim's own cutoff fc_trim_mhz), took the Verilog-A model's parameters at the corner from the transistor filter and the extracted amaf_gm with Vcal held at that value, as the model bench does at its fixed Vcal, and ran the model. fc_transistor_full_mhz and fc_model_full_mhz are the full-range cutoffs of the two at the corner. thd_*vpp_pct is the model's output THD for a 1 MHz tone of the given input level about vref in full range. thd_model_*_pct and thd_transistor_*_pct are the output THD of the model and of the whole transistor filter for 1 Vpp at 1 MHz about vref (0v) and about vref + 0.15 V (0p15v), with H2 and H3 in dBc beside them, and thd_error_*_pct is the model's error against the transistors (negative where the model reads low, thd_error_pct the one of larger magnitude). dg_model_pct and dp_model_deg are the model's differential gain and phase at 4.43 MHz from vref - 0.2 V to vref + 0.5 V, as the dgdp bench takes them on the transistors. delay_*_ns is the group delay at 100 kHz and delay_spread_*_ns its largest spread up to 5 MHz (full range) or 2.5 MHz (half range). fc_vcal_*_mhz is the full-range cutoff against Vcal from 0.5 to 2.5 V, through the model's tuning map: the comparator thresholds of the tuning interface, the extracted cell's Gm at each of the eight codes at the filter's fine level, and a residue span of 1.6 code steps. a3_per_v2 and a5_per_v4 are the cell's odd-order coefficients in the model."

code-step: venv extracted model
	rm -rf build/code_step && mkdir -p build/code_step
	for corner in $(LOCKED_CORNERS); do echo code_step code_step $$corner; done | $(SIM_EACH)
	$(RECORD) figures build/code_step/code_step__*.log --config $(OFFCI) --out doc/code_step.rst \
	  --title "Output at a code step" \
	  --intro "make code-step powered the whole filter up at each corner with Vcal at 1.45 V (code 3) and a 1 MHz tone of 0.3 Vpp, and stepped Vcal to 1.55 V in 0.1 us at 20 us, so that comparator 4 switched and every code line changed (011 to 100). code_step_movement_mv is the largest deviation of the differential output from its final steady state after the step, code_step_steady_change_mv the largest difference between the steady states before and after, and code_step_settle_us the time after the step until the deviation stays within 1 % of the tone's amplitude."

range-powerup: venv extracted model
	rm -rf build/range_powerup && mkdir -p build/range_powerup
	for corner in $(LOCKED_CORNERS); do echo range_powerup range_powerup $$corner; done | $(SIM_EACH)
	$(RECORD) figures build/range_powerup/range_powerup__*.log --config $(OFFCI) \
	  --out doc/range_powerup.rst --title "First range change after a power-up" \
	  --intro "make range-powerup powered the whole filter up in full range from a 2 us supply ramp, with the input at vref and Vcal at 1.625 V, and switched to half range 5 ms later. plate_before_edge_mv is the highest bottom plate of the half-range capacitors C1, C3 and C5 just before the edge, cm_excursion_mv the largest deviation of the output common mode from its settled value after the edge, and cm_recovery_us the time until it stays within 5 mV (the definitions of rows range_cm_excursion and range_cm_recovery, whose limits are 50 mV and 2 us)."

# Thirty samples, two simulations at a time
.PHONY: gm-samples
gm-samples: venv extracted model
	rm -rf build/gm_samples && mkdir -p build/gm_samples
	signoff sim signoff/amaf.toml gm --corner tt --samples 30 -j 2 --out build/gm_samples/run \
	  > build/gm_samples/gm__tt.log 2>&1; true
	$(RECORD) rows build/gm_samples/gm__tt.log --config signoff/amaf.toml --out doc/gm_samples.rst \
	  --title "Transconductor under mismatch" \
	  --intro "make gm-samples ran the gm bench with signoff sim at tt on the extracted amaf_gm, typical and with 30 mismatch samples (seeds 1 to 30). Every run measures the eight codes at each fine level of the bench: THD at 0.6 Vpp differential and 1 MHz with the outputs loaded by 1 kohm, the phase error of the integrator at 5.5 MHz with the L4 node's 5.06 pF on each output, and Gm Rout, each the worst over those points. A row with samples holds all 30, the others hold the typical run."

# DATASHEET
# Plots from a sign-off run's bench outputs (SIGNOFF_OUT) and the model's records; RUN names that run.
RUN ?= the sign-off run in build/signoff/amaf
SIGNOFF_OUT ?= build/signoff/amaf
.PHONY: datasheet
$(VENV)/plots-ready: $(VENV)/ready
	$(PYTHON) -m pip install -q matplotlib
	touch $@

datasheet: $(VENV)/plots-ready
	$(PYTHON) scripts/datasheet.py --run "$(RUN)" --signoff $(SIGNOFF_OUT) --out doc

# Whole filter at the typical corner, trimmed, with its response figures
filter-tt: venv extracted model
	signoff sim signoff/amaf.toml filter --corner tt --samples 0

clean:
	rm -rf build
