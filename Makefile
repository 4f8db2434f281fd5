# bodytied-biasgen: build, test, sign-off and design-review runs. Run from the project's root.
#
#   make venv         the Python packages of requirements.txt in a venv, build/venv (PEP 668)
#   make              build what is built from source here: the gm/ID tables (benches/gmid/) and
#                     every drawn block's GDS (make layout)
#   make test         the project's own tests (measurement code, loop-gain arithmetic)
#   make sim-tt       the main job at the typical corner: the function bench, printing the four
#                     output currents in the low, high and low range again
#   make signoff      the sign-off: signoff run, whole; only its last line SIGNOFF PASS signs off
#   make pending      what stays open (signoff/pending)
#   make gmid         the same as make: ngspice sweeps of nfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt
#                     (plain and DT) at tt 27 C, ss 0 C, ss 70 C, ff 70 C (about 2 s)
#   make review       the design-review runs, each recorded in doc/runs/ (see doc/design_review.rst):
#                     review-core (R1, R5), review-lines (R2, R3, R4), res-tc (R14)
#   make crossings    each block's shortest bench once at every crossing of benches/crossings.toml
#                     (design review R10, R12, R15), recorded in doc/runs/crossings.txt
#   make mismatch-200 the mismatch bench at tt, 200 fixed-seed samples, recorded in
#                     doc/runs/mismatch_200.txt
#   make well-caps    the drawn wells' junction capacitance, the kit's against Magic's extraction,
#                     and what netlist/well_parasitics.spice adds (R18): doc/runs/well_caps.txt
#   make stability-runs  the REF loop's UGF and phase margin on the extracted array (R17), every
#                     corner and range: doc/runs/stability.txt
#   make model-spread the model's mismatch spread: bench accuracy at tt, 0.8 V, 27 C, 100
#                     fixed-seed samples, both ranges, recorded in doc/runs/mismatch_ranges.txt
#   make model-params each corner's fitted parameters from the last sign-off's model bench, kept
#                     in model/params/CORNER.json (generated) for python3 -m model and the datasheet
#   make model-records the model's accuracy grid with mismatch and its yield against temperature,
#                     every corner, recorded in doc/runs/model_grid.txt
#   make fault-model  the planted fault ptat_iref_unit_narrow against the clean circuit: the model
#                     bench at slow_cold on both, recorded in doc/runs/fault_model.txt
#   make detector     the start-up comparator's DC transfer against a forced core current at every
#                     corner (design review R22): doc/runs/detector.txt
#   make noise        the output current noise at tt, both ranges (bench noise, an estimate from
#                     .noise), recorded with its command, exit and wall time in doc/runs/noise.txt
#   make layout       every drawn block's GDS, build/gds/<block>.gds (layout/<block>.py, gdstk)
#   make layout-png   their pictures for the datasheet, doc/plots/<block>_layout.png
#   make startup-curve  the whole generator at tt from a 10 us and a 1 ms supply ramp (bench
#                     startup_curve): doc/runs/startup_curve.txt and doc/plots/startup_tt.png
#   make datasheet    doc/datasheet.md and its curves (doc/make_datasheet.py) from the last sign-off
#                     runs (build/signoff/biasgen, build/signoff/mirror_array), the model's
#                     parameters (model/params) and the records in doc/runs/; fails if any is missing
# Longer sweeps that CI does not run are make targets too; their results are recorded in
# doc/runs/, failures included.

SHELL   := /bin/bash
# the Python packages (requirements.txt) live in a venv under build/ (make venv): a Debian system
# Python refuses pip (PEP 668). Where it exists, make, and every command bench and post script
# that signoff starts from make, find its python3 first.
VENV    := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/biasgen.toml
CORNERS := tt slow_cold slow_hot fast_hot

.PHONY: all venv gmid test sim-tt signoff pending review review-core review-lines res-tc \
        crossings crossing-runs mismatch-200 layout layout-png well-caps stability-runs noise \
        model-spread model-params model-records fault-model startup-curve datasheet detector

all: venv gmid layout

# the venv of the Python packages that the project imports (requirements.txt), made again when
# requirements.txt changes; the venv's bin is first on PATH for every recipe (above)
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	[ -x $(VENV)/bin/python3 ] || python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

gmid: venv
	$(PYTHON) benches/gmid/make_tables.py --jobs 2

test: venv
	$(PYTHON) -m pytest -q tests

# the main job: builds the venv and every block's GDS that the bench simulates first
sim-tt: venv layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# the model's spread (model/spread.py): every device mismatched, both ranges, one point
model-spread:
	@rm -rf build/mismatch_ranges; mkdir -p build doc/runs
	@t0=$$(date +%s); s=0; \
	$(SIGNOFF) sim $(CONFIG) accuracy --corner tt --at vdd=0.8 --at temp=27 --samples 100 -j 6 \
	  --out build/mismatch_ranges > build/mismatch_ranges.out 2>&1 || s=$$?; \
	echo "make: command $(SIGNOFF) sim $(CONFIG) accuracy --corner tt --at vdd=0.8 --at temp=27 --samples 100 -j 6" >> build/mismatch_ranges.out; \
	echo "make: exit $$s seconds $$(( $$(date +%s) - t0 ))" >> build/mismatch_ranges.out
	@s=0; $(PYTHON) benches/summarise_runs.py spread --config $(CONFIG) --runs build/mismatch_ranges \
	  --out build/mismatch_ranges.out --samples 100 --corner tt --point temp=27.0_vdd=0.8 \
	  > doc/runs/mismatch_ranges.txt.new || s=$$?; \
	  mv doc/runs/mismatch_ranges.txt.new doc/runs/mismatch_ranges.txt; head -12 doc/runs/mismatch_ranges.txt; exit $$s

# the model's parameters of the last sign-off run (its model bench at each corner), kept as
# generated files for python3 -m model and make datasheet
model-params:
	$(PYTHON) -m model params --from build/signoff/biasgen/spec/model

model-records:
	@mkdir -p doc/runs
	$(PYTHON) -m model records --out doc/runs/model_grid.txt

# the model figure that the planted circuit fault moves: the model bench at slow_cold on the
# committed sources and on a copy with tests/faults/ptat_iref_unit_narrow.patch applied
FAULT := ptat_iref_unit_narrow
fault-model:
	@rm -rf build/fault_model; mkdir -p build/fault_model doc/runs
	@git archive HEAD | tar -x -C build/fault_model
	@patch -s -p1 -d build/fault_model < tests/faults/$(FAULT).patch
	@$(MAKE) -s -C build/fault_model layout > /dev/null
	@$(MAKE) -s layout > /dev/null
	@s=0; t0=$$(date +%s); \
	( cd build/fault_model && $(SIGNOFF) sim $(CONFIG) model --corner slow_cold --out build/m > ../fault_model.fault.out 2>&1 ) & \
	$(SIGNOFF) sim $(CONFIG) model --corner slow_cold --out build/fault_model_clean > build/fault_model.clean.out 2>&1 || s=$$?; \
	wait $$! || s=$$?; t=$$(( $$(date +%s) - t0 )); \
	clean=build/fault_model_clean/spec/model/slow_cold/command.log; \
	fault=build/fault_model/build/m/spec/model/slow_cold/command.log; \
	{ echo "# generated by make fault-model: signoff sim $(CONFIG) model --corner slow_cold on the committed"; \
	  echo "# sources (commit $$(git rev-parse --short=12 HEAD)) and on a copy with tests/faults/$(FAULT).patch applied"; \
	  echo "# exit $$s, wall time $$t s, the two runs side by side"; \
	  for f in n_0 n_1 M_lo0 M_hi0 e_j27; do \
	    a=$$(awk -v n=$$f '$$2 == n && $$3 == "=" { print $$4 }' $$clean); \
	    b=$$(awk -v n=$$f '$$2 == n && $$3 == "=" { print $$4 }' $$fault); \
	    [ -n "$$a" ] && [ -n "$$b" ] || { echo "# FAILED: no $$f in a run's log"; s=1; continue; }; \
	    awk -v n=$$f -v a=$$a -v b=$$b 'BEGIN { printf "%s clean %s fault %s moved %.2f %%\n", n, a, b, 100 * (b / a - 1) }'; \
	  done; \
	  echo "model rows in the faulty copy (the model follows the circuit it is fitted to):"; \
	  grep -E '^(err_|yield_)' $$fault || { echo "# FAILED: no row figure"; s=1; }; \
	  echo "the planted fault's row, iout_lo, is caught by the sign-off's faults check"; \
	  [ $$s -eq 0 ] || echo "# FAILED: a run exited non-zero (build/fault_model.clean.out, build/fault_model.fault.out)"; \
	} > doc/runs/fault_model.txt; cat doc/runs/fault_model.txt; exit $$s

# every drawn block's GDS, always rewritten (a second or two): a planted layout fault patches a
# script, and the GDS must follow (gdstk: make venv first, as make sim-tt does)
DRAWN := mirror_array range_sel startup

layout:
	@for b in $(DRAWN); do $(PYTHON) layout/$$b.py build/gds/$$b.gds || exit 1; done

layout-png: layout
	@for b in $(DRAWN); do $(PYTHON) layout/plot_layout.py build/gds/$$b.gds doc/plots/$${b}_layout.png || exit 1; done

review: review-core review-lines res-tc

# R18, R35: the kit's p-well junction at the drawn REF, REF9 and start-up NG islands and at the
# core's NG estimate (bench well_cap, tt) against the capacitance that Magic extracts between each
# well's net and VDD; the top's CDREF, CDR9, CDNGS and CDNG must hold the remainder within 5 %
well-caps: layout
	@mkdir -p doc/runs build
	@{ $(SIGNOFF) extract signoff/mirror_array.toml mirror_array && \
	   $(SIGNOFF) extract signoff/startup.toml startup; } > build/well_caps.out 2>&1 \
	  || { cat build/well_caps.out >&2; exit 1; }
	@at=$$($(PYTHON) layout/well_caps.py islands | awk '{ printf " --at %s=%s", $$1, $$3 }'); \
	$(SIGNOFF) sim $(CONFIG) well_cap --corner tt $$at >> build/well_caps.out 2>&1 \
	  || { cat build/well_caps.out >&2; exit 1; }; \
	s=0; { echo "# generated by make well-caps (layout/well_caps.py): the kit's diode_pw2dn at the drawn"; \
	  echo "# islands (bench well_cap, tt, 0.45 V reverse) against Magic's extractions"; \
	  $(PYTHON) layout/well_caps.py islands; \
	  log=$$(ls build/signoff/biasgen.sim.well_cap/spec/well_cap/tt*/run.log); \
	  $(PYTHON) layout/well_caps.py record build/extracted/mirror_array.spice \
	    build/extracted/startup.spice $$log netlist/well_parasitics.spice || s=$$?; } > doc/runs/well_caps.txt; \
	cat doc/runs/well_caps.txt; exit $$s

# R17: the REF driver's loop on the extracted blocks, every corner and range (bench stability)
stability-runs: layout
	@mkdir -p doc/runs build
	@{ echo "# generated by make stability-runs: signoff sim, bench stability, start-up, range_sel and"; \
	  echo "# mirror array extracted, ptat_core schematic"; \
	  for c in $(CORNERS); do \
	    $(SIGNOFF) sim $(CONFIG) stability --corner $$c > build/stability.out 2>&1 \
	      || { cat build/stability.out >&2; echo "stability $$c: signoff sim failed" >&2; exit 1; }; \
	    n=$$(grep -c '^stability .*pm_deg=' build/stability.out); \
	    [ "$$n" -eq 2 ] || { cat build/stability.out >&2; echo "stability $$c: $$n of 2 ranges" >&2; exit 1; }; \
	    grep '^stability .*pm_deg=' build/stability.out \
	      | sed -E 's/ i[0-9]_(lo|hi)_na=[^,]*,//g'; \
	  done; } > doc/runs/stability.txt.new && mv doc/runs/stability.txt.new doc/runs/stability.txt; \
	cat doc/runs/stability.txt

# The start-up comparator's DC transfer against a forced core current (bench detector, design
# review R22) at every corner of the sign-off: where the kick ends (trip_x, in units of the settled
# core current) and how many times it crosses, with K against x; a failed corner fails the target.
ALL_CORNERS := tt,slow_cold,slow_hot,fast_hot,sf_cold,sf_hot

detector: layout
	@mkdir -p doc/runs build; rm -rf build/detector
	@s=0; $(SIGNOFF) sim $(CONFIG) detector --corner $(ALL_CORNERS) -j 6 --out build/detector \
	  > build/detector.out 2>&1 || s=$$?; \
	{ echo "# generated by make detector: signoff sim $(CONFIG) detector --corner $(ALL_CORNERS)"; \
	  echo "# (benches/detector.py; start-up, range_sel and mirror array extracted, core schematic)"; \
	  echo "# exit $$s; per corner: the settled core current, the crossings of VDD/2 by the kick's"; \
	  echo "# gate K and where it lies (trip_x, the kick ends above it); then K against x (every 4th point)"; \
	  grep -E '^detector ' build/detector.out || echo "# FAILED: no corner printed"; \
	  for c in $$(echo $(ALL_CORNERS) | tr , ' '); do \
	    f=build/detector/spec/detector/$$c/command.log; \
	    echo "## $$c"; \
	    [ -f $$f ] && awk '/^note: x /{ if (n++ % 4 == 0) print "   " substr($$0, 7) }' $$f \
	      || echo "# FAILED: no log for $$c"; \
	  done; } > doc/runs/detector.txt; \
	[ $$s -eq 0 ] || echo "# FAILED: signoff sim exited $$s (build/detector.out)" >> doc/runs/detector.txt; \
	head -12 doc/runs/detector.txt; exit $$s

# The output current noise at tt (bench noise: benches/noise.py, model/noise.py), an estimate
# from .noise of the schematic core with the extracted start-up, range selector and array. The
# figures that the bench printed go to doc/runs/noise.txt with the command, its exit and wall
# time; a failed run, or one that printed fewer figures than both ranges' ten, is recorded as
# failed and the target exits 1.
NOISE_FIGS := $(foreach r,lo hi,in_$(r)_10hz_pa in_$(r)_1khz_pa in_$(r)_100khz_pa in_$(r)_rms_pa \
                op_vs_tran_$(r)_pct)

noise: layout
	@mkdir -p doc/runs build; rm -rf build/signoff/$(basename $(notdir $(CONFIG))).sim.noise
	@cmd="$(SIGNOFF) sim $(CONFIG) noise --corner tt"; \
	log=build/signoff/$(basename $(notdir $(CONFIG))).sim.noise/spec/noise/tt/command.log; \
	t0=$$(date +%s); s=0; $$cmd > build/noise.out 2>&1 || s=$$?; t=$$(( $$(date +%s) - t0 )); \
	miss=""; for n in $(NOISE_FIGS); do \
	  grep -qE "^$$n = [-+0-9.eE]+$$" $$log 2>/dev/null || miss="$$miss $$n"; done; \
	{ echo "# generated by make noise: $$cmd"; \
	  echo "# exit $$s, wall time $$t s; figures as the bench printed them (benches/noise.py)"; \
	  if [ $$s -eq 0 ] && [ -z "$$miss" ]; then \
	    grep -E '^Output current noise|^[a-z][a-z0-9_]* = [-+0-9.eE]+$$' $$log; \
	  else \
	    echo "# FAILED: exit $$s, figures missing:$${miss:- none}"; \
	    sed 's/^/# /' build/noise.out; [ -f $$log ] && sed 's/^/# /' $$log; \
	  fi; } > doc/runs/noise.txt.new; mv doc/runs/noise.txt.new doc/runs/noise.txt; \
	cat doc/runs/noise.txt; [ $$s -eq 0 ] && [ -z "$$miss" ]

# R1 (headroom at slow_cold, 0.7 V) and R5 (core current against UT ln K / R), every corner, and
# sf_cold for R27 (the IREF unit's headroom in the high range at slow_cold, sf_cold and slow_hot)
# and R25 (PG's constant, whose worst corner it is); device probes need the schematic
review-core:
	@$(call review_runs,core,$(CORNERS) sf_cold)

# R2, R3, R4: junction current on each gate line against its feed, both ranges
review-lines:
	@$(call review_runs,line_current,tt slow_hot fast_hot)

# R14: R(T)/R(27 C) of res_xhigh_po (as corrected), res_high_po and their composite within 0.5 %
# of the cards' formula at 0 and 70 C (worst_dev_pct), and the thermal noise of each within 5 %
# of 4kT/R (noise_dev_pct), at every corner; a corner missing either figure fails
res-tc:
	@$(call review_runs,res_tc,$(CORNERS))
	@awk '/^## / { n++ } \
	  $$1 == "worst_dev_pct" { w++; if ($$3 + 0 > 0.5) bad = bad " " c $$0 } \
	  $$1 == "noise_dev_pct" { q++; if ($$3 + 0 > 5) bad = bad " " c $$0 } \
	  /^## / { c = $$2 ": " } \
	  END { if (n != $(words $(CORNERS)) || w != n || q != n) bad = bad " (" w " and " q " figures for " n " corners)"; \
	        if (bad != "") { print "res-tc: FAIL" bad; exit 1 } else print "res-tc: within 0.5 % and 5 % at " n " corners" }' \
	  doc/runs/res_tc.txt

# $(call review_runs,BENCH,CORNERS): signoff sim --schematic of BENCH at each corner; the figures
# that each run's deck printed ("name = number") go to doc/runs/BENCH.txt, a block a corner. A
# failed run, or a run that printed no figure, stops it.
define review_runs
mkdir -p doc/runs build; \
{ echo "# generated by make: signoff sim --schematic, bench $(1), schematic netlists"; \
  for c in $(2); do \
    $(SIGNOFF) sim $(CONFIG) $(1) --corner $$c --schematic > build/review.out 2>&1 \
      || { cat build/review.out >&2; echo "$(1) $$c: signoff sim failed" >&2; exit 1; }; \
    log=build/signoff/$(basename $(notdir $(CONFIG))).sim.$(1)/spec/$(1)/$$c/run.log; \
    figs=$$(grep -E '^[a-z][a-z0-9_]* = [-+0-9.eE]+$$' $$log | grep -v '^a_'); \
    [ -n "$$figs" ] || { echo "$(1) $$c: no figures in $$log" >&2; exit 1; }; \
    echo "## $$c"; echo "$$figs"; \
  done; } > doc/runs/$(1).txt.new && mv doc/runs/$(1).txt.new doc/runs/$(1).txt; \
cat doc/runs/$(1).txt
endef


# ---------------------------------------------------------------- crossings (R10, R12, R15)
# benches/crossings.toml adds the crossings to the sign-off configuration (outside signoff/, so CI
# never runs it). At each crossing: function (at the crossing's own supply, which also stands for
# the stretch row's 0.6 V), startup with the 10 us ramp in each range, compliance, stability (both
# ranges), the dropout bench with 10 us returns in each range; open_output (one output at 0 V) at
# the 70 C corners. One signoff sim a run folder,
# each on one core, six at a time; mismatch rows are left out (--samples 0). A run's output and
# exit go to build/crossings/CORNER.RUN.out, its logs under build/crossings/CORNER.RUN/; the
# summary writes every printed figure, failures too, and the table against the locked limits.
# It exits non-zero if a run failed to run; a missed row is recorded, not fatal.
XCONFIG  := benches/crossings.toml
XCORNERS := ff_0c_lowv ff_70c_lowv ss_rlow_0c ss_rlow_70c ff_rhigh_0c ff_rhigh_70c \
            sf_0c sf_70c fs_0c fs_70c tt_70c
XHOT     := slow_hot fast_hot tt_70c
XRUNS    := function startup_lo startup_hi compliance stability dropout_lo dropout_hi
XOUTS    := $(foreach c,$(XCORNERS),$(foreach r,$(XRUNS),build/crossings/$(c).$(r).out)) \
            $(foreach c,$(XHOT),build/crossings/$(c).open_output.out)

crossings:
	@rm -rf build/crossings; mkdir -p build/crossings doc/runs
	@date +%s > build/crossings/start
	@$(MAKE) --no-print-directory -k -j6 crossing-runs || true
	@date +%s > build/crossings/end
	@s=0; $(PYTHON) benches/summarise_runs.py crossings --config $(XCONFIG) \
	  --limits signoff/biasgen.limits.toml --runs build/crossings \
	  --corners "$(XCORNERS)" --hot "$(XHOT)" > doc/runs/crossings.txt.new || s=$$?; \
	  mv doc/runs/crossings.txt.new doc/runs/crossings.txt; \
	  sed -n '/^# Summary/,$$p' doc/runs/crossings.txt; exit $$s

crossing-runs: $(XOUTS)

# CORNER.RUN: the signoff sim of one run; always completes, with its exit and wall time appended
build/crossings/%.out:
	@c=$(basename $*); r=$(subst .,,$(suffix $*)); \
	v=$$(awk -v c="\"$$c\"" '$$1 == "name" { n = $$3 } $$1 == "vdd" && n == c { print $$3 }' \
	  $(XCONFIG) signoff/biasgen.limits.toml); \
	case $$r in \
	  function)    a="function --at vdd=$${v:?no vdd for corner $$c}" ;; \
	  startup_lo)  a="startup --at tramp=1e-5 --at hi_range=0" ;; \
	  startup_hi)  a="startup --at tramp=1e-5 --at hi_range=1" ;; \
	  dropout_lo)  a="dropout --at trise=1e-5 --at hi_range=0" ;; \
	  dropout_hi)  a="dropout --at trise=1e-5 --at hi_range=1" ;; \
	  *)           a="$$r" ;; \
	esac; \
	echo "$$c $$r: $(SIGNOFF) sim $(XCONFIG) $$a --corner $$c --samples 0 -j 1"; \
	t0=$$(date +%s); s=0; \
	$(SIGNOFF) sim $(XCONFIG) $$a --corner $$c --samples 0 -j 1 --out build/crossings/$* \
	  > $@.tmp 2>&1 || s=$$?; \
	echo "make: command $(SIGNOFF) sim $(XCONFIG) $$a --corner $$c --samples 0 -j 1" >> $@.tmp; \
	echo "make: exit $$s seconds $$(( $$(date +%s) - t0 ))" >> $@.tmp; mv $@.tmp $@

# ---------------------------------------------------------------- mismatch, 200 samples
# The row mismatch_lo's bench at tt with 200 fixed-seed samples (seeds 1 to 200), six at a time;
# the summary takes pair_dev_pct from each sample's log: sigma, mean, worst pair and its sample.
# A sample that gives no figure fails the target.
mismatch-200:
	@rm -rf build/mismatch_200; mkdir -p build doc/runs
	@t0=$$(date +%s); s=0; \
	$(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 200 -j 6 --out build/mismatch_200 \
	  > build/mismatch_200.out 2>&1 || s=$$?; \
	echo "make: command $(SIGNOFF) sim $(CONFIG) mismatch --corner tt --samples 200 -j 6" >> build/mismatch_200.out; \
	echo "make: exit $$s seconds $$(( $$(date +%s) - t0 ))" >> build/mismatch_200.out
	@s=0; $(PYTHON) benches/summarise_runs.py mismatch --config $(CONFIG) --runs build/mismatch_200 \
	  --out build/mismatch_200.out --samples 200 --corner tt > doc/runs/mismatch_200.txt.new || s=$$?; \
	  mv doc/runs/mismatch_200.txt.new doc/runs/mismatch_200.txt; cat doc/runs/mismatch_200.txt; exit $$s

# ---------------------------------------------------------------- start-up curve, datasheet
# The datasheet's start-up curve: one signoff sim of the bench startup_curve at tt (the whole
# generator, mirror array extracted, from a 10 us and then a 1 ms supply ramp, low range); its raw
# files stay in build/ (never committed). benches/startup_curve.py writes the record, failures too,
# and draws the PNG only from a complete run.
STARTUP_RUN := build/signoff/$(basename $(notdir $(CONFIG))).sim.startup_curve/spec/startup_curve/tt

startup-curve: layout
	@mkdir -p build doc/runs doc/plots
	@t0=$$(date +%s); s=0; \
	$(SIGNOFF) sim $(CONFIG) startup_curve --corner tt > build/startup_curve.out 2>&1 || s=$$?; \
	echo "make: command $(SIGNOFF) sim $(CONFIG) startup_curve --corner tt" >> build/startup_curve.out; \
	echo "make: exit $$s seconds $$(( $$(date +%s) - t0 ))" >> build/startup_curve.out
	$(PYTHON) benches/startup_curve.py --runs $(STARTUP_RUN) --out build/startup_curve.out \
	  --record doc/runs/startup_curve.txt --png doc/plots/startup_tt.png

# doc/datasheet.md from the last signoff run of each configuration, the model and doc/runs/;
# DATASHEET_ARGS passes options (python3 doc/make_datasheet.py --help)
datasheet:
	$(PYTHON) doc/make_datasheet.py $(DATASHEET_ARGS)
