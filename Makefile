SIGNOFF ?= signoff
NGSPICE ?= ngspice
IVERILOG ?= iverilog
TCLSH ?= tclsh
CONFIGS := $(wildcard signoff/*.toml)
LOGIC := rtl/alfin_logic.sv rtl/alfin_cosim.sv
CORNERS := tt ss_cold ff_hot

.PHONY: all build test tools-test logic-test signoff demo sweep-trim tools clean

all: build

tools:
	@for tool in $(IVERILOG) vvp $(NGSPICE) $(TCLSH) $(SIGNOFF); do \
	    command -v $$tool >/dev/null 2>&1 || { echo "make: $$tool is not installed" >&2; exit 1; }; \
	done

build: tools build/rtl/alfin_cosim.vvp

build/rtl/alfin_cosim.vvp: $(LOGIC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $(LOGIC)

tools-test: tools
	$(TCLSH) tests/tools/all.tcl

logic-test: tools
	@mkdir -p build
	@bash tests/logic/run.sh > build/logic-test.log; status=$$?; cat build/logic-test.log; \
	    [ $$status -eq 0 ] && grep -qx 'failures = 0' build/logic-test.log \
	        && grep -qx 'unknown_outputs = 0' build/logic-test.log

# every configuration is run whole; the pending list is printed last
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
	    code=$$?; cat build/$$(basename $$config .toml).signoff.log; \
	    tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	    [ $$code -eq 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: build tools-test logic-test signoff

demo: build
	$(SIGNOFF) sim signoff/alfin_chaos.toml whole --corner tt --samples 0 > build/demo.log 2>&1 || { cat build/demo.log; exit 1; }
	@grep -E '^(t_ready_us|power_uw|first_bits) ' build/signoff/alfin_chaos.sim.whole/spec/whole/tt/command.log

# signoff sim exits 1 when a row is missed, as some codes must be, so a finished sweep is
# told by its last line
sweep-trim: build
	@mkdir -p doc
	@for corner in $(CORNERS); do \
	    echo "== mapdc at $$corner, codes 0 to 15"; \
	    $(SIGNOFF) sim signoff/alfin_chaos.toml mapdc --corner $$corner --out build/sweep-trim \
	        --at trim_code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 > build/sweep-trim.$$corner.log 2>&1; \
	    tail -n 1 build/sweep-trim.$$corner.log | grep -q '^Not a sign-off' \
	        || { echo "make: signoff sim stopped at $$corner" >&2; tail -n 5 build/sweep-trim.$$corner.log; exit 1; }; \
	done
	@{ echo "# Trim sweep"; echo; \
	   echo "Written by make sweep-trim from signoff sim of the mapdc bench (schematic)."; echo; \
	   $(TCLSH) tools/trimtable.tcl $(foreach corner,$(CORNERS),build/sweep-trim.$(corner).log); \
	 } > build/trim-sweep.md && mv build/trim-sweep.md doc/trim-sweep.md
	@cat doc/trim-sweep.md

clean:
	rm -rf build
