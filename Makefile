# Berg-Tank build and checks

SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
COSIM := build/cosim/bt_counter_cosim.so
RTL := rtl/bt_counter.sv rtl/bt_counter_cosim.sv

.PHONY: all cosim main test tests signoff clean enable-drift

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

main: $(COSIM)
	signoff sim signoff/berg_tank.toml main --corner tt

test: tests signoff
	@echo "PENDING (signoff/pending)"
	@cat signoff/pending

tests:
	tclsh tests/all.tcl

# every configuration is run whole, even when an earlier one fails
signoff: $(COSIM)
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# outside CI: tank frequency 200 ns after EN and the gates' slow relaxation, about 10 minutes a corner
# The enable rows print no value in these runs, so the run is judged on its drift figures.
enable-drift:
	@mkdir -p build
	@status=0; \
	for corner in tt ss_cold; do \
		signoff sim signoff/berg_tank.toml enable --corner $$corner --at drift=1 \
			--out build/signoff/enable-drift-$$corner > build/enable-drift-$$corner.log 2>&1; \
		grep "^enable $$corner" build/enable-drift-$$corner.log; \
		grep -q "enable_drift_pct=" build/enable-drift-$$corner.log || { echo "no drift figures at $$corner"; status=1; }; \
	done; \
	exit $$status

clean:
	rm -rf build
