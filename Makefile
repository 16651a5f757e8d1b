CONFIG := signoff/mocvf.toml
PYTHON ?= python3
CORNER ?= tt
BENCH ?= half

.PHONY: all main bench test unit signoff pending crossings layout layout-plot clean

all: test

# MAIN JOB
# The whole converter at five inputs, mid code, at one corner.
main:
	signoff sim $(CONFIG) transfer --corner $(CORNER)
	@$(PYTHON) -m meas.post transfer build/signoff/mocvf.sim.transfer/spec/transfer/$(CORNER) | grep -v ' = '

# ONE BENCH WHILE DESIGNING
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
test: unit layout signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/core.toml
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# LAYOUT
# The drawn core from its Magic script, then EXTBlock over its rppd cells; the GDS stays in build/.
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_GDS := build/layout/core.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/core.tcl layout/extblock.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q "^core: .* written to $@" build/layout/magic.log || { grep -i error build/layout/magic.log; echo "layout: Magic did not write $@"; rm -f $@; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

layout-plot: $(LAYOUT_GDS)
	mkdir -p doc/plots
	$(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT_GDS) doc/plots/core.png

# CROSSINGS, ONCE OUTSIDE CI
# Each block's shortest bench with scale and trim at the four crossings, then the scale
# bench's ten fixed-seed samples at both extreme corners.
CROSSINGS := ss_bcs_cold,ff_wcs_hot,ff_hot_low,ss_wcs_hot_low
crossings:
	mkdir -p build/crossings
	-signoff sim benches/crossings.toml dac oneshot integ_loop bias_loop startup rratio scale trim \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings/corners 2>&1 | tee build/crossings/corners.txt
	-signoff sim benches/crossings.toml scale --corner slow_cold,fast_hot --samples 10 \
	    --out build/crossings/samples 2>&1 | tee build/crossings/samples.txt

clean:
	rm -rf build .pytest_cache
