# Berg-Tank build and checks

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
COSIM := build/cosim/bt_counter_cosim.so
RTL := rtl/bt_counter.sv rtl/bt_counter_cosim.sv

TANK_NETLIST := build/tank/bt_tank.spice
TANK_SCHEMATIC := circuits/bt_tank.spice circuits/bt_core.spice circuits/bt_bank.spice circuits/bt_varactor.spice

.PHONY: all cosim layout extract main test tests signoff crossings crossing-runs enable-drift kvco flow plots clean

all: main

cosim: $(COSIM)

# vlnggen names the library after its first .v argument, so the wrapper is copied to a .v file
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp rtl/bt_counter_cosim.sv build/cosim/bt_counter_cosim.v
	cd build/cosim && ngspice vlnggen bt_counter_cosim.v ../../rtl/bt_counter.sv > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -s $(COSIM)

layout: build/layout/bt_tank.gds

# the kit's magicrc loads the device generators
build/layout/bt_tank.gds: layout/bt_tank.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/bt_tank.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -40 build/layout/magic.log; exit 1; }
	test -s build/layout/bt_tank.gds

extract: $(TANK_NETLIST)

# Magic's netlist has a device a finger; the sign-off simulates the merged one
$(TANK_NETLIST): build/layout/bt_tank.gds layout/extract.toml scripts/merge_fingers.tcl $(TANK_SCHEMATIC)
	rm -rf build/extracted
	mkdir -p build/tank
	signoff extract layout/extract.toml bt_tank > build/tank/extract.log 2>&1 \
		|| { cat build/tank/extract.log; exit 1; }
	tclsh scripts/merge_fingers.tcl build/extracted/bt_tank.spice $@ > build/tank/merge.log

main: $(COSIM) extract
	signoff sim signoff/berg_tank.toml main --corner tt

test: tests signoff
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

tests:
	tclsh tests/all.tcl

# Every configuration is run whole, even when another fails. They run side by
# side, so that the short ones use the cores that the main one leaves idle while
# its planted faults run, and each log is printed once all have ended. -v prints
# every passed item, so the log shows each figure and how each fault was caught.
signoff: $(COSIM) layout extract
	@mkdir -p build/logs; \
	pids=""; \
	for config in $(SIGNOFF_CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		name=$$(basename $$config .toml); \
		signoff run $$config -v > build/logs/$$name.log 2>&1 & \
		pids="$$pids $$!:$$config"; \
	done; \
	status=0; \
	for entry in $$pids; do \
		pid=$${entry%%:*}; config=$${entry#*:}; \
		wait $$pid || status=1; \
		echo "== signoff run $$config"; \
		cat build/logs/$$(basename $$config .toml).log; \
	done; \
	exit $$status

# CROSSINGS
# Run once outside CI; the figures are recorded in doc/crossings.md.
CROSSING_CORNERS := ff_slow_passives ss_fast_passives ss_cold_high_supply ff_hot_low_supply
CROSSING_BENCHES := edges main startup startup_free varactor
CROSSING_LOGS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench).$(corner).log))

crossings: $(COSIM)
	rm -rf build/crossings
	$(MAKE) crossing-runs
	@grep -h '^[a-z]* [a-z_]*: \|^row ' $(CROSSING_LOGS)

crossing-runs: $(CROSSING_LOGS)

build/crossings/%.log: $(COSIM) $(TANK_NETLIST)
	@mkdir -p build/crossings
	signoff sim sweeps/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
		--out build/crossings/$* > $@ 2>&1 || { cat $@; exit 1; }

# outside CI: tank frequency, VB and the varactor gates over the first 3 us after EN,
# about 41 minutes for the four corners side by side at reltol 1e-4 (135 core-minutes).
# signoff sim shortens a long figure line, so the line printed here is taken from each
# run's log.
DRIFT_CORNERS := tt ss_cold ff_hot ff_cold
DRIFT_FIGURES := clamp_end_ns f_band_read_mhz gate_band_read_offset_mv \
	f_200ns_mhz vb_200ns_v gate_200ns_v vb_200ns_error_mv gate_200ns_error_mv \
	f_1us_mhz vb_1us_v gate_1us_v vb_1us_error_mv gate_1us_error_mv \
	f_3us_mhz vb_3us_v gate_3us_v vb_3us_error_mv gate_3us_error_mv \
	band_read_vs_3us_pct f_200ns_vs_3us_pct f_1us_vs_3us_pct \
	vb_worst_after_50ns_mv vb_worst_at_ns

enable-drift: $(COSIM) $(TANK_NETLIST)
	@mkdir -p build
	@pids=""; \
	for corner in $(DRIFT_CORNERS); do \
		signoff sim sweeps/drift.toml drift --corner $$corner --out build/signoff/drift-$$corner \
			> build/drift-$$corner.log 2>&1 & \
		pids="$$pids $$!:$$corner"; \
	done; \
	status=0; \
	for entry in $$pids; do \
		pid=$${entry%%:*}; corner=$${entry#*:}; \
		wait $$pid || { cat build/drift-$$corner.log; status=1; }; \
		run_log=build/signoff/drift-$$corner/spec/drift/$$corner/run.log; \
		line="drift $$corner:"; \
		for figure in $(DRIFT_FIGURES); do \
			value=$$(sed -n "s/^$$figure = //p" $$run_log 2>/dev/null | tail -1); \
			test -n "$$value" || { echo "no $$figure at $$corner"; status=1; }; \
			line="$$line $$figure=$$value"; \
		done; \
		echo "$$line"; \
	done; \
	exit $$status

# outside CI: Kvco at DC and 30 ns after a 0.1 V VCTRL step at tt, recorded in doc/kvco.md
kvco: $(COSIM) $(TANK_NETLIST)
	@mkdir -p build
	signoff sim sweeps/datasheet.toml kvco --corner tt --out build/signoff/kvco > build/kvco.log 2>&1 \
		|| { cat build/kvco.log; exit 1; }
	@grep "^kvco tt" build/kvco.log
	@grep -q "kvco_fast_share=" build/kvco.log || { echo "no Kvco figures"; exit 1; }

# counter through the kit's stock OpenROAD flow, timed at the slow and fast corners
flow:
	tclsh flow/flow.tcl

# datasheet plots from one run of berg_tank: make plots PLOT_NAME="CI run of commit ..."
PLOT_RUN ?= build/signoff/berg_tank
PLOT_GDS ?= $(dir $(PLOT_RUN))../layout/bt_tank.gds
plots:
	@test -n "$(PLOT_NAME)" || { echo "PLOT_NAME must name the run"; exit 1; }
	tclsh scripts/plots.tcl $(PLOT_RUN) "$(PLOT_NAME)" $(PLOT_GDS) doc/plots

clean:
	rm -rf build
