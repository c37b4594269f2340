SIGNOFF ?= signoff
NGSPICE ?= ngspice
IVERILOG ?= iverilog
TCLSH ?= tclsh
MAGIC ?= magic
PYTHON ?= $(or $(PYTHON_EXE),python3)
GNUPLOT ?= gnuplot
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
LOGIC := rtl/alfin_logic.sv rtl/alfin_cosim.sv
CORNERS := tt ss_cold ff_hot
# parallel simulations for the long sweeps; empty leaves signoff's own default
JOBS ?=

.PHONY: all build layout test tools-test logic-test false-alarms flow signoff demo sweep-trim crossings plots tools clean

all: build

tools:
	@for tool in $(IVERILOG) vvp $(NGSPICE) $(TCLSH) $(MAGIC) $(SIGNOFF); do \
	    command -v $$tool >/dev/null 2>&1 || { echo "make: $$tool is not installed" >&2; exit 1; }; \
	done

build: tools build/rtl/alfin_cosim.vvp layout

build/rtl/alfin_cosim.vvp: $(LOGIC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(LOGIC)

# the size and the extracted capacitances are printed from the log on every call
layout: build/layout/chaos_core.gds
	@grep '^chaos_core size' build/layout/magic.log
	@grep '^extracted ' build/layout/magic.log

# magic goes on after an error in the script, so the log is searched as well
build/layout/chaos_core.gds: layout/chaos_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/chaos_core.tcl < /dev/null > build/layout/magic.log 2>&1; \
	    if [ ! -s $@ ] || grep -q '^Error' build/layout/magic.log; then \
	        cat build/layout/magic.log; rm -f $@; echo "make: the layout script failed" >&2; exit 1; \
	    fi

doc/chaos_core_layout.png: build/layout/chaos_core.gds layout/plot.py
	$(PYTHON) layout/plot.py $< $@

tools-test: tools
	$(TCLSH) tests/tools/all.tcl

logic-test: tools
	@mkdir -p build
	@bash tests/logic/run.sh > build/logic-test.log; status=$$?; cat build/logic-test.log; \
	    [ $$status -eq 0 ] && grep -qx 'failures = 0' build/logic-test.log \
	        && grep -qx 'unknown_outputs = 0' build/logic-test.log

# the logic through the stock OpenROAD flow in build/flow, as the flow bench of signoff runs it;
# about 80 s, so not part of build
flow:
	$(TCLSH) flow/flow.tcl

# every configuration is run whole, one after the other, each on all the cores: side by side they
# gave the whole-circuit runs, two ngspice a job, a third of a core each, and these ran past
# their time-out; each log is printed when its run ends, with its time, and the pending list last
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    name=$$(basename $$config .toml); \
	    start=$$(date +%s); \
	    $(SIGNOFF) run $$config > build/$$name.signoff.log 2>&1; code=$$?; \
	    echo "== $(SIGNOFF) run $$config ($$(( $$(date +%s) - start )) s)"; cat build/$$name.signoff.log; \
	    tail -n 1 build/$$name.signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	    [ $$code = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: build tools-test logic-test signoff

# the health test on the map model over 10^6 tested decisions, kept out of make test because the
# two maps take about three minutes; each failure drops enable for one clock and wakes
# the logic again
FALSE_ALARM_MAPS := tests/logic/map_tt.par tests/logic/map_tent.par

false-alarms:
	@mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -s alfin_false_alarms -o build/rtl/alfin_false_alarms.vvp \
	    rtl/alfin_logic.sv model/alfin_map.sv tests/logic/alfin_false_alarms.sv
	@for map in $(FALSE_ALARM_MAPS); do \
	    log=build/rtl/false-alarms.$$(basename $$map .par).log; \
	    echo "== $$map"; \
	    vvp -n build/rtl/alfin_false_alarms.vvp +map_params=$$map +map_seed=1 +decisions=1000000 > $$log 2>&1; \
	    cat $$log; \
	    grep -qx 'decisions = 1000000' $$log && grep -qx 'unknown_outputs = 0' $$log \
	        || { echo "make: the false-alarm run on $$map stopped early or saw unknown outputs" >&2; exit 1; }; \
	done

demo: build
	@SIGNOFF=$(SIGNOFF) $(TCLSH) tools/demo.tcl

# signoff sim exits 1 when a row is missed, as some codes must be, so a finished sweep is
# told by its last line; each corner keeps its own folder and table of row values
sweep-trim: build
	@mkdir -p doc
	@for corner in $(CORNERS); do \
	    echo "== mapdc at $$corner, codes 0 to 15, 64 runs"; \
	    $(SIGNOFF) sim signoff/alfin_chaos.toml mapdc --corner $$corner --out build/sweep-trim/$$corner \
	        $(if $(JOBS),-j $(JOBS)) --at trim_code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 \
	        > build/sweep-trim.$$corner.log 2>&1; \
	    tail -n 1 build/sweep-trim.$$corner.log | grep -q '^Not a sign-off' \
	        || { echo "make: signoff sim stopped at $$corner" >&2; tail -n 5 build/sweep-trim.$$corner.log; exit 1; }; \
	done
	@{ echo "# Trim sweep"; echo; \
	   echo "Written by make sweep-trim (tools/trimtable.tcl) from signoff sim of the mapdc bench, with"; \
	   echo "the core extracted from its layout and the ladder and latch as schematics, at the 16 trim"; \
	   echo "codes on every corner and point of the map rows."; echo; \
	   $(TCLSH) tools/trimtable.tcl $(foreach corner,$(CORNERS),build/sweep-trim/$(corner)/spec/mapdc); \
	 } > build/trim-sweep.md && mv build/trim-sweep.md doc/trim-sweep.md
	@cat doc/trim-sweep.md

# each block's shortest bench and the whole circuit once at every crossing, outside CI. The
# document lists every result, and the target fails while any row is missed or has no value
crossings: build
	$(TCLSH) tools/crossings.tcl run build/crossings doc/crossings.md

# the datasheet's plots from the mapdc run folders of a signoff run, by default the last
# make test here; MODEL_RUNS takes the model bench's run folders (tt, ss_cold, ff_hot) and adds
# its curves. tt has no map run at its own 27 C and 0.60 V, because the map rows run at the ends
# of supply and temperature, so its curve is the 0 C, 0.55 V point
MAPDC ?= build/signoff/alfin_chaos/spec/mapdc
MAP_RUNS ?= tt_temp_0_vdd_0.55 ss_cold_temp_0_vdd_0.55 ff_hot_temp_70_vdd_0.65
ORBIT_RUN ?= tt_temp_0_vdd_0.55
MODEL_RUNS ?=

plots:
	GNUPLOT=$(GNUPLOT) $(TCLSH) tools/plots.tcl curves doc/map_curves.png \
	    $(addprefix $(MAPDC)/,$(MAP_RUNS)) $(if $(strip $(MODEL_RUNS)),-model $(MODEL_RUNS))
	GNUPLOT=$(GNUPLOT) $(TCLSH) tools/plots.tcl orbit doc/map_orbit.png $(MAPDC)/$(ORBIT_RUN)

clean:
	rm -rf build
