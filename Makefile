CONFIG := signoff/mocvf.toml
PYTHON ?= python3
CORNER ?= tt
BENCH ?= half

.PHONY: all main bench test unit drawn-signoff signoff signoff-core signoff-bias signoff-oneshot signoff-fvc signoff-converter pending crossings product-mismatch layout layout-core layout-bias layout-oneshot layout-plot cal-sweep lin-sweep noise plots datasheet flow reset clean

all: test

# MAIN JOB
# The whole converter at five inputs, mid code, at one corner, on the extracted core.
main: layout
	signoff sim $(CONFIG) transfer --corner $(CORNER)
	@$(PYTHON) -m meas.post transfer build/signoff/mocvf.sim.transfer/spec/transfer/$(CORNER) | grep -v ' = '

# ONE BENCH WHILE DESIGNING
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS
# The unit tests run beside the layout and the sign-off (one core against signoff's eight);
# each target's output is printed whole when it ends, and a failure in one lets the other finish.
test:
	$(MAKE) --no-print-directory --output-sync=target -k -j 2 unit drawn-signoff

drawn-signoff: layout
	$(MAKE) --no-print-directory signoff

unit:
	$(PYTHON) -m pytest -q tests

# The drawn blocks' own sign-offs and the fvc's run beside the converter's, which takes the
# longest; each one's output is printed whole when it ends.
SIGNOFF_BLOCKS := core bias oneshot fvc
signoff:
	$(MAKE) --no-print-directory --output-sync=target -j 5 $(SIGNOFF_BLOCKS:%=signoff-%) signoff-converter

$(SIGNOFF_BLOCKS:%=signoff-%): signoff-%:
	signoff run signoff/$*.toml

signoff-converter:
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# LAYOUT
# The drawn core, bias and one-shot from their Magic scripts, then EXTBlock over the rppd cells
# of the core and the bias; the GDS stays in build/.
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
LAYOUT_GDS := build/layout/core.gds
BIAS_GDS := build/layout/bias.gds
ONESHOT_GDS := build/layout/oneshot.gds
# The netlists that the converter's configuration simulates: each drawn block extracted by
# Magic through signoff on the block's own configuration (signoff extract), then its parallel
# fingers merged into one device each (layout/merge.py), as the schematic draws them
MERGED := build/extracted/core.merged.spice build/extracted/bias.merged.spice build/extracted/oneshot.merged.spice

# The one-shot is drawn and signed off on its own (signoff/oneshot.toml), but the converter
# simulates its schematic with the drawn block's extracted per-net wiring until the drawn
# one-shot holds every row (signoff/pending, oneshot_extracted): layout/wired_view.py writes that
# view under the name oneshot
ONESHOT_VIEW := build/views/oneshot.wired.spice
ONESHOT_SCHEMATIC := spice/oneshot.spice spice/trimdac.spice spice/rampcomp.spice

layout: $(LAYOUT_GDS) $(BIAS_GDS) $(ONESHOT_GDS) $(MERGED) $(ONESHOT_VIEW)

$(ONESHOT_VIEW): layout/wired_view.py spice/oneshot_wires.spice $(ONESHOT_SCHEMATIC)
	mkdir -p build/views
	$(PYTHON) layout/wired_view.py oneshot oneshot_wired spice/oneshot_wires.spice $@ $(ONESHOT_SCHEMATIC)

layout-core: $(LAYOUT_GDS)

layout-bias: $(BIAS_GDS)

layout-oneshot: $(ONESHOT_GDS)

$(LAYOUT_GDS): layout/core.tcl layout/extblock.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q "^core: .* written to $@" build/layout/magic.log || { grep -i error build/layout/magic.log; echo "layout: Magic did not write $@"; rm -f $@; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

$(BIAS_GDS): layout/bias.tcl layout/extblock.py
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout-bias: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/bias.tcl < /dev/null > build/layout/bias_magic.log 2>&1
	@grep -q "^bias: .* written to $@" build/layout/bias_magic.log || { grep -i error build/layout/bias_magic.log; echo "layout-bias: Magic did not write $@"; rm -f $@; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $@

# The one-shot holds no rppd, so it needs no EXTBlock step.
$(ONESHOT_GDS): layout/oneshot.tcl
	mkdir -p build/layout
	rm -f $@ build/layout/oneshot.lef
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/oneshot.tcl < /dev/null > build/layout/oneshot_magic.log 2>&1
	@grep -q "^oneshot: .* written to $@" build/layout/oneshot_magic.log || { grep -i error build/layout/oneshot_magic.log; echo "layout-oneshot: Magic did not write $@"; rm -f $@; exit 1; }

build/extracted/core.merged.spice: $(LAYOUT_GDS)
build/extracted/bias.merged.spice: $(BIAS_GDS)
build/extracted/oneshot.merged.spice: $(ONESHOT_GDS)
$(MERGED): build/extracted/%.merged.spice: layout/merge.py signoff/%.toml $(wildcard spice/*.spice)
	rm -f $@ build/extracted/$*.spice
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/merge.py build/extracted/$*.spice $@

layout-plot: $(LAYOUT_GDS) $(BIAS_GDS) $(ONESHOT_GDS)
	@test -n "$(KLAYOUT_PYTHON)" || { echo "layout-plot: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	mkdir -p doc/plots
	$(KLAYOUT_PYTHON) layout/plot.py $(LAYOUT_GDS) doc/plots/core.png
	$(KLAYOUT_PYTHON) layout/plot.py $(BIAS_GDS) doc/plots/bias.png
	$(KLAYOUT_PYTHON) layout/plot.py $(ONESHOT_GDS) doc/plots/oneshot.png

# CROSSINGS, ONCE OUTSIDE CI
# Each block's shortest bench with scale and trim at the four crossings, then the scale
# bench's ten fixed-seed samples at both extreme corners.
CROSSINGS := ss_bcs_cold,ff_wcs_hot,ff_hot_low,ss_wcs_hot_low
crossings: layout
	mkdir -p build/crossings
	-signoff sim benches/crossings.toml dac oneshot integ_loop bias_loop startup rratio scale trim \
	    --corner $(CROSSINGS) --samples 0 --out build/crossings/corners 2>&1 | tee build/crossings/corners.txt
	-signoff sim benches/crossings.toml scale --corner slow_cold,fast_hot --samples 10 \
	    --out build/crossings/samples 2>&1 | tee build/crossings/samples.txt

# f TIMES FOUT'S HIGH TIME IN THE MISMATCH SAMPLES, ONCE OUTSIDE CI
# The product bench (meas/product.py) in signoff's ten fixed-seed mismatch samples at tt, each
# at -40, 27 and 125 C side by side with one ngspice thread each, three samples at a time (nine
# runs on the machine's eight cores; about 16 CPU minutes a sample).
# A configuration written here adds a samples row on the bench's figure to signoff/mocvf.toml,
# as benches/crossings.toml adds corners; the record goes to doc/product_mismatch.md.
PRODUCT_MISMATCH := build/product_mismatch
product-mismatch: layout
	rm -rf $(PRODUCT_MISMATCH) && mkdir -p $(PRODUCT_MISMATCH)
	printf '%s\n' 'include = "signoff/mocvf.toml"' '' '[[spec]]' 'name = "product_drift_mismatch"' \
	    'figure = "product.drift_ppm_per_c"' 'max = 10' 'unit = "ppm/C"' 'samples = 10' 'corners = ["tt"]' \
	    'reason = "the fixed-seed mismatch run is at the typical corner"' \
	    'about = "+- drift of f times FOUT'"'"'s high time against 27 C in every one of 10 fixed-seed mismatch samples; core extracted"' \
	    > $(PRODUCT_MISMATCH)/product_mismatch.toml
	signoff sim $(PRODUCT_MISMATCH)/product_mismatch.toml product --corner tt --samples 10 -j 3 \
	    --out $(PRODUCT_MISMATCH)/sim 2>&1 | tee $(PRODUCT_MISMATCH)/sim.txt
	$(PYTHON) -m meas.product record doc/product_mismatch.md $(PRODUCT_MISMATCH)/sim

# CALIBRATION LOGIC
flow:
	$(PYTHON) -m meas.flow build/flow

reset:
	$(PYTHON) -m meas.reset build/reset

# LONG MODEL RECORDS, OUTSIDE CI
# Each runs the block benches at its corner, then the logic and the model in Icarus; the
# results are written into doc/records.md with the run named.
SWEEP_CORNERS ?= tt
cal-sweep: layout
	signoff sim benches/sweeps.toml cal_sweep --corner $(SWEEP_CORNERS) --out build/cal_sweep 2>&1 | tee build/cal_sweep.txt
	@for corner in $$(echo $(SWEEP_CORNERS) | tr , ' '); do \
	    cp build/cal_sweep/spec/cal_sweep/$$corner/sweep.csv build/cal_sweep/sweep_$$corner.csv; done

lin-sweep: layout
	signoff sim benches/sweeps.toml lin_sweep --corner tt,slow_cold,fast_hot --out build/lin_sweep 2>&1 | tee build/lin_sweep.txt
	@for corner in tt slow_cold fast_hot; do \
	    cp build/lin_sweep/spec/lin_sweep/$$corner/linmodel.csv build/lin_sweep/linmodel_$$corner.csv; done

# NOISE AND JITTER ESTIMATE, OUTSIDE CI
# Plain ngspice without KLU, which breaks .noise; one run folder a corner under build/noise.
NOISE_CORNERS := tt slow_cold fast_hot
NGSPICE ?= ngspice

noise:
	@for corner in $(NOISE_CORNERS); do \
	    folder=build/noise/$$corner; \
	    mkdir -p $$folder && rm -f $$folder/*.raw $$folder/*.log; \
	    cp benches/noise.sp benches/noise/rppd.sp $$folder/; \
	    cp benches/noise/$$corner.inc $$folder/corner.inc; \
	    cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$folder/; \
	    ln -sfn $(CURDIR)/spice $$folder/spice; \
	    for deck in rppd noise; do \
	        echo "ngspice $$folder/$$deck.sp"; \
	        (cd $$folder && PDK=ihp-sg13g2 $(NGSPICE) -b $(CURDIR)/$$folder/$$deck.sp > $$deck.log 2>&1) \
	            || { tail -5 $$folder/$$deck.log; echo "noise: $$deck deck failed at $$corner"; exit 1; }; \
	    done; \
	done
	$(PYTHON) -m meas.noise build/noise $(NOISE_CORNERS)

# DATASHEET PLOTS
# From one sign-off run of the converter and the model's records; a plot whose input is not
# there yet must be named in PLOTS_LEAVE_OUT, or the target fails.
PLOTS_RUN ?= build/signoff/mocvf
PLOTS_LEAVE_OUT ?=
PLOTS_RUN_NAME ?=
# matplotlib is in requirements-plots.txt: CI makes no plot
PLOTS_RECORDS ?= --cal-sweep tt=build/cal_sweep/sweep_tt.csv fast_hot=build/cal_sweep/sweep_fast_hot.csv \
	--linmodel build/lin_sweep/linmodel_tt.csv build/lin_sweep/linmodel_slow_cold.csv build/lin_sweep/linmodel_fast_hot.csv
plots:
	$(PYTHON) doc/plots/make_plots.py $(PLOTS_RUN) $(PLOTS_RECORDS) \
	    $(if $(PLOTS_RUN_NAME),--run-name "$(PLOTS_RUN_NAME)") $(if $(PLOTS_LEAVE_OUT),--leave-out $(PLOTS_LEAVE_OUT))

# DATASHEET TABLE
# The rows of doc/datasheet.md from one sign-off run of each configuration; name the run, for
# example make datasheet DATASHEET_RUN="CI run of 1234abc".
DATASHEET_RUN ?=
DATASHEET_MOCVF ?= build/signoff/mocvf
DATASHEET_CORE ?= build/signoff/core
DATASHEET_BIAS ?= build/signoff/bias
DATASHEET_ONESHOT ?= build/signoff/oneshot
datasheet:
	@test -n "$(DATASHEET_RUN)" || { echo "datasheet: name the run in DATASHEET_RUN"; exit 1; }
	$(PYTHON) -m meas.datasheet doc/datasheet.md "$(DATASHEET_RUN)" \
	    signoff/mocvf.toml=$(DATASHEET_MOCVF) signoff/core.toml=$(DATASHEET_CORE) \
	    signoff/bias.toml=$(DATASHEET_BIAS) signoff/oneshot.toml=$(DATASHEET_ONESHOT)

clean:
	rm -rf build .pytest_cache
