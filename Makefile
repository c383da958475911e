# patap: each step of the project is a target here (`make help` lists them).
#   make netlists   leaf-cell netlists from the xschem schematics (cells/CELL.sch -> cells/CELL.spice, committed)
#   make loop       the closed loop on transistors at one corner (CORNER, default tt), and its lock plot build/plots/lock_CORNER.png
#   make tuning     the delay line's range and band overlap at one corner (bench tuning)
#   make model      the blocks measured at one corner, then the loop model (bench model)
#   make step       model against the transistor loop on a 10 ps reference step at one corner (bench step)
#   make mismatch   tap spacing over 20 fixed mismatch seeds at one corner (bench mismatch)
#   make servo      the pump's servo loops at one corner: margins nominal and over the mismatch seeds, parked transient (bench servo)
#   make mismatch-diag  the mismatch bench through signoff with a narrowed draw (benches/mismatch_diag.py, MM_ARGS, into MM_TAG's folder)
#   make pfd-detector   the PFD's detector bench through signoff at one corner (CORNER, PFD_ARGS, into its own folder)
#   make pfd-sensitivity  the PFD's pulse widths and each transistor's shift of its offset at one corner (CORNER, SENS_ARGS)
#   make pump-sensitivity  each pump transistor's shift of the detector's offset at one corner (CORNER, PUMP_SENS_ARGS)
#   make pump-slope  the loop's restoring slope K_DL + d off / d vctl over the lock code's compliance at one corner (CORNER, SLOPE_ARGS)
#   make rbias      the bias's own bench through signoff at one corner (CORNER, RBIAS_ARGS): operating point, bandwidth, line slope
#   make mismatch-loop  closed-loop runs of mismatch seeds (SEEDS; BAND, CODE, VCTL0, default the loop bench's preset) from `make mismatch`'s folder
#   make pump-mc    a recorded pump attempt (PUMP_ATTEMPT) behind the pfd under mismatch, vctl held, by seed (design tool)
#   make ripple     the loop deck with the 20 mVpp 5 MHz supply ripple on transistors (RIPPLE_CORNERS) against the model
#   make ripple-point  one other lock point under the ripple at one corner (CORNER, RIPPLE_POINT, RIPPLE_TAG)
#   make ripple-blocks  the line's and the reference path's vctl slopes (rho) and the detector offset's vctl slope (sigma) at one corner (CORNER, RB_ARGS)
#   make loop-point the loop deck at one corner from another band and vctl preset (LOOP_POINT), and where its samplers decided
#   make sampler-thresholds  tests/cases/sampler_thresholds.json: the loop bench and a short-side loop-point at every corner (the logic bench's straddle plant)
#   make logic      the control logic's cocotb bench against the model and its Icarus reset test (bench logic)
#   make flow       the control logic through the kit's stock OpenROAD flow, timed at the slow and fast corners (bench flow)
#   make trim-rom   rtl/patap_icp_trim.sv, the trim table's constant ROM, from rtl/icp_trim.memh (tools/trim_rom.py)
#   make design-inputs  every design input again from the cells, in order (the ten model runs on DI_JOBS cores, their
#                   copies into tests/cases, the trim table and its ROM, the loop presets, the logic's sets, the samplers' thresholds)
#   make signoff    signoff run, whole: every bench at every corner
#   make plots      doc/plots/tuning.png, lock_tt.png, step_tt.png, ctrl_layout.png, jitter_sources.png from a whole signoff run's folder (RUN, RUN_AS)
#   make wire2x     every bench at every corner with every wire load doubled (cwire 0.3 fF), into build/wire2x
#   make wire2x-doc doc/wire2x.md from a whole signoff run (RUN, RUN_AS) and the doubled run (RUN2X, RUN2X_AS)
#   make power-blocks  doc/power_blocks.md: the loop bench's circuit at tt, each block group on its own supply, against RUN's power_mw (RUN_AS)
#   make datasheet  doc/datasheet.md from a whole signoff run's folder (RUN, RUN_AS) and the project's documents
#   make readme-table  the README's table of results from a whole signoff run's folder (RUN, RUN_AS)
#   make venv       build/venv with the Python packages of requirements.txt
#   make test       the project's own tests (measurement code, model, logic helpers)
SHELL := /bin/bash
VENV := $(CURDIR)/build/venv
export PATH := $(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python
CELLS := pfd cp lf dl_stage rbias phase_buf tspc_sampler tspc_div8 sampler_load div_load
XSCHEM_HOME := $(CURDIR)/build/xschem_home
CORNER ?= tt_0p70v_25c

.PHONY: help venv netlists built-netlists loop tuning model step mismatch servo mismatch-diag mismatch-loop pfd-detector pfd-sensitivity pump-sensitivity pump-slope rbias pump-mc logic flow loop-point sampler-thresholds trim-rom built-rom ripple ripple-point ripple-blocks signoff plots test clean \
	design-inputs design-inputs-models design-inputs-params design-inputs-trim design-inputs-presets design-inputs-logic \
	wire2x wire2x-doc power-blocks datasheet readme-table

# Python 3.11 (the specification's version for the model; PY311, default python3.11, which the machine's image
# carries beside its newer python3) and the packages of requirements.txt, in build/venv. A venv of another
# version is made again.
PY311 ?= python3.11
venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	@$(PY311) -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))' || { echo "$(PY311) is not Python 3.11"; exit 1; }
	@if [ -x $(VENV)/bin/python ] && ! $(VENV)/bin/python -c 'import sys; sys.exit(sys.version_info[:2] != (3, 11))'; then rm -rf $(VENV); fi
	$(PY311) -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# xschem writes build/xschem/CELL.spice; its first line (the schematic's absolute path) is made relative
# and a line saying that the file is generated is added. build/netlists holds the result, and
# `make netlists` copies it over the committed cells/CELL.spice. signoff's [[rebuilt]] check compares the two.
built-netlists: $(CELLS:%=build/netlists/%.spice)

build/netlists/%.spice: cells/%.sch xschemrc $(wildcard sym/*.sym)
	@mkdir -p $(XSCHEM_HOME)/.xschem build/xschem build/netlists
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc -o $(CURDIR)/build/xschem $< >/dev/null
	test -s build/xschem/$*.spice
	sed -e '1s#^\*\* sch_path: .*/cells/#** sch_path: cells/#' \
	    -e '1a ** Generated by xschem from cells/$*.sch (make netlists); do not edit by hand.' \
	    build/xschem/$*.spice > $@

cells/%.spice: build/netlists/%.spice
	cp $< $@

netlists: $(CELLS:%=cells/%.spice)

# The typical lock run: the bench loop through signoff at one corner, then the lock plot from its waveform (under
# build/: the committed doc/plots/lock_tt.png is drawn by make plots from a whole run, with the others).
loop: venv built-netlists
	signoff sim signoff/patap.toml loop --corner $(CORNER)
	mkdir -p build/plots
	$(PYTHON) benches/loop_post.py --dir build/signoff/patap.sim.loop/spec/loop/$(CORNER) --plot build/plots/lock_$(CORNER).png

# One bench at one corner, through signoff, into a folder of its own.
tuning model step mismatch servo: venv built-netlists
	signoff sim signoff/patap.toml $@ --corner $(CORNER) --out build/signoff/$@-$(CORNER)

# A diagnostic of the mismatch bench through signoff (MM_ARGS, e.g. "--only cp" or "--only-inst xin,xbn0,xbfb"): a copy
# of signoff/patap.toml in build/ whose mismatch command is benches/mismatch_diag.py (the bench's run with a narrowed
# draw) with the arguments from an entry of [vars], set by -D. The sign-off bench benches/mismatch.py takes none.
MM_TAG ?= diag
mismatch-diag: venv built-netlists
	mkdir -p build
	sed -e 's#^command = "python3 benches/mismatch.py"$$#command = "python3 benches/mismatch_diag.py $$mmargs"#' \
	  -e '0,/^\[library\]/s//[vars]\nmmargs = ""\n\n[library]/' signoff/patap.toml > build/mismatch-$(MM_TAG).toml
	grep -q 'benches/mismatch_diag.py $$mmargs"' build/mismatch-$(MM_TAG).toml
	signoff sim build/mismatch-$(MM_TAG).toml mismatch --corner $(CORNER) -D "mmargs=$(MM_ARGS)" \
	  --out build/signoff/mismatch-$(MM_TAG)-$(CORNER)

# The PFD's own benches at one corner through signoff, each into its own folder: pfd-detector (benches/pfd_detector.py:
# pfd + the pump cell of the tree, the net charge per cycle at each phase error and period, the zero crossing, the gain
# through zero against the gain at the outer shifts, the overlap; PFD_ARGS) and pfd-sensitivity
# (benches/pfd_sensitivity.py: the pulse widths with the pump's input load and each transistor's first-order shift of
# the offset; SENS_ARGS); PFD_TAG names a second folder for a run with other arguments. Both run from
# build/pfd-benches.toml, a copy of signoff/patap.toml with the two command benches added, whose arguments come from
# entries of [vars] set by -D. No row of the specification reads them; the sign-off configuration does not hold them.
PFD_ARGS ?= --periods 250,208.333,312.5
SENS_ARGS ?=
PFD_TAG ?=
PFD_CELLS = ["pfd", "cp", "lf", "dl_stage", "rbias", "phase_buf", "tspc_sampler", "tspc_div8", "sampler_load", "div_load", "BUFx4_ASAP7_75t_R"]
build/pfd-benches.toml: signoff/patap.toml Makefile
	mkdir -p build
	{ sed -e '0,/^\[library\]/s//[vars]\npfdargs = ""\nsensargs = ""\n\n[library]/' signoff/patap.toml; \
	  printf '\n[[bench]]\nname = "pfd_detector"\ncommand = "python3 benches/pfd_detector.py $$pfdargs"\n'; \
	  printf 'cell = %s\nminutes = 60\n' '$(PFD_CELLS)'; \
	  printf '\n[[bench]]\nname = "pfd_sensitivity"\ncommand = "python3 benches/pfd_sensitivity.py $$sensargs"\n'; \
	  printf 'cell = %s\nminutes = 60\n' '$(PFD_CELLS)'; } > $@
pfd-detector: venv built-netlists build/pfd-benches.toml
	signoff sim build/pfd-benches.toml pfd_detector --corner $(CORNER) -D "pfdargs=$(PFD_ARGS)" \
	  --out build/signoff/pfd-detector$(PFD_TAG)-$(CORNER)
pfd-sensitivity: venv built-netlists build/pfd-benches.toml
	signoff sim build/pfd-benches.toml pfd_sensitivity --corner $(CORNER) -D "sensargs=$(SENS_ARGS)" \
	  --out build/signoff/pfd-sensitivity$(PFD_TAG)-$(CORNER)
# The same split for the pump's transistors (benches/pfd_sensitivity.py --pump: each transistor of cells/cp at
# +15 mV alone, the first-order shift of the detector's offset at pump code 8 and vctl 0.35 V, the rss by the groups
# of PUMP_GROUPS; PUMP_SENS_ARGS, e.g. "--only N84,N86" or "--code 9 --vctl 0.3"), into
# build/signoff/pump-sensitivity$(PFD_TAG)-$(CORNER). About 10 s of one core a transistor at tt (122 in cells/cp; 131 in the cell of doc/pump-slope.md, where
# it took 18.5 minutes in all: doc/pump-slope.md).
PUMP_GROUPS ?= benches/pump_groups_cp.json
PUMP_SENS_ARGS ?=
pump-sensitivity: venv built-netlists build/pfd-benches.toml
	signoff sim build/pfd-benches.toml pfd_sensitivity --corner $(CORNER) \
	  -D "sensargs=--pump $(if $(PUMP_GROUPS),--groups $(PUMP_GROUPS)) $(PUMP_SENS_ARGS)" \
	  --out build/signoff/pump-sensitivity$(PFD_TAG)-$(CORNER)

# The loop's restoring slope at one corner through signoff, into build/signoff/pump-slope$(SLOPE_TAG)-$(CORNER)
# (benches/pump_slope.py: the loop bench's lock band and pump code from benches/loop.sp, the pump's compliance at
# every code of the trim table, then over the lock code's compliance the detector's offset and the line's K_DL on
# one vctl grid, S = K_DL + d off / d vctl at each point, its least value and where, and the pump's supply power at
# the lock point; SLOPE_ARGS, e.g. "--step-max 0.04" or "--above 0.09"; doc/pump-slope.md). About 7 to 10 minutes of
# one core a corner (doc/pump-slope.md). It runs from build/pump-slope.toml, a copy of signoff/patap.toml with the
# command bench pump_slope added, whose arguments come from an entry of [vars] set by -D. No row of the
# specification reads it; the sign-off configuration does not hold it.
SLOPE_ARGS ?=
SLOPE_TAG ?=
# $(call command_bench_toml,VAR,BENCH,SCRIPT,MINUTES) writes $@: a copy of signoff/patap.toml with an entry VAR of
# [vars] (set by -D) and the command bench BENCH, `python3 SCRIPT $$VAR`, on the cells of PFD_CELLS.
define command_bench_toml
	mkdir -p build
	{ sed -e '0,/^\[library\]/s//[vars]\n$(1) = ""\n\n[library]/' signoff/patap.toml; \
	  printf '\n[[bench]]\nname = "$(2)"\ncommand = "python3 $(3) $$$(1)"\n'; \
	  printf 'cell = %s\nminutes = $(4)\n' '$(PFD_CELLS)'; } > $@
endef
build/pump-slope.toml: signoff/patap.toml Makefile
	$(call command_bench_toml,slopeargs,pump_slope,benches/pump_slope.py,40)
pump-slope: venv built-netlists build/pump-slope.toml
	signoff sim build/pump-slope.toml pump_slope --corner $(CORNER) -D "slopeargs=$(SLOPE_ARGS)" \
	  --out build/signoff/pump-slope$(SLOPE_TAG)-$(CORNER)

# The bias's own bench at one corner through signoff, into build/signoff/rbias$(RBIAS_TAG)-$(CORNER) (benches/rbias.py:
# rbias's branch currents, regions and outputs over vdd +-5 % with the twelve stages' gates on vbp/vbn, how fast vbp
# and vbn follow the supply (.ac), and the line's supply slope with rbias live, with its outputs held fixed, held as
# a perfect current replica would hold them and only vbn so held, and at a second iref; RBIAS_ARGS, e.g. "--iref2-ua 0"
# or "--no-line"; doc/rbias.md). About 11 minutes of one core a corner. It runs from build/rbias-benches.toml, a copy
# of signoff/patap.toml with the command bench rbias added, whose arguments come from an entry of [vars] set by -D.
# No row of the specification reads it; the sign-off configuration does not hold it.
RBIAS_ARGS ?=
RBIAS_TAG ?=
build/rbias-benches.toml: signoff/patap.toml Makefile
	$(call command_bench_toml,rbiasargs,rbias,benches/rbias.py,40)
rbias: venv built-netlists build/rbias-benches.toml
	signoff sim build/rbias-benches.toml rbias --corner $(CORNER) -D "rbiasargs=$(RBIAS_ARGS)" \
	  --out build/signoff/rbias$(RBIAS_TAG)-$(CORNER)

# A design exploration of the pump under mismatch (tools/pump_mc.py, outside signoff): the pump of one recorded
# attempt (tools/pump_variants.py --attempt PUMP_ATTEMPT) behind the tree's pfd and rbias, vctl held, the detector's
# offset by seed at one corner. KIT_CELLS is a netlist holding the kit's BUFx4_ASAP7_75t_R (any signoff run folder's
# cells.spice whose bench uses it, e.g. one that `make tuning` leaves).
PUMP_ATTEMPT ?= 1
PUMP_ARGS ?=
KIT_CELLS ?= build/signoff/tuning-$(CORNER)/spec/tuning/$(CORNER)/cells.spice
pump-mc: venv
	mkdir -p build/pump_mc
	$(PYTHON) tools/pump_variants.py --attempt $(PUMP_ATTEMPT) --out build/pump_mc/cp_attempt$(PUMP_ATTEMPT).spice
	set -o pipefail; $(PYTHON) tools/pump_mc.py --pump build/pump_mc/cp_attempt$(PUMP_ATTEMPT).spice --kit-cells $(KIT_CELLS) \
	  --corner $(CORNER) $(PUMP_ARGS) --out build/pump_mc/runs$(PUMP_ATTEMPT)-$(CORNER) \
	  | tee build/pump_mc/attempt$(PUMP_ATTEMPT)-$(CORNER).txt

# The check of the mismatch bench's static error: each seed's loop closed (benches/mismatch_loop.py), with the
# corner's header and cells from the folder that `make mismatch` left; the seeds' runs side by side, from BAND, CODE
# and VCTL0, each where not given the loop bench's preset at that corner (spice/loop_presets.inc). MM_LOOP_ARGS:
# more arguments of the script (e.g. --from-ns 7 for a seed whose line starts switching late; with --post it only
# reads a run's loop.txt again).
MM_RUN = $(CURDIR)/build/signoff/mismatch-$(CORNER)
MM_LOOP_ARGS ?=
mismatch-loop: venv
	mkdir -p build/mismatch_loop; for s in $(SEEDS); do SIGNOFF_HEADER=$(MM_RUN)/spec/mismatch/$(CORNER)/header.spice \
	  SIGNOFF_NETLIST=$(MM_RUN)/spec/mismatch/$(CORNER)/cells.spice SPICE_USERINIT_DIR=$(MM_RUN)/spice \
	  $(PYTHON) benches/mismatch_loop.py --seed $$s $(if $(BAND),--band $(BAND)) $(if $(CODE),--code $(CODE)) \
	  $(if $(VCTL0),--vctl0 $(VCTL0)) $(MM_LOOP_ARGS) \
	  --out build/mismatch_loop/$(CORNER)-s$$s > build/mismatch_loop/$(CORNER)-s$$s.out 2>&1 & done; wait

# The supply ripple on transistors (row supply_ripple_jitter's check): the loop deck with the specification's 20 mVpp
# 5 MHz ripple on the macro's supply (tools/ripple_deck.py writes it from benches/loop.sp), run to 260 ns at each of
# RIPPLE_CORNERS at once, each into its own folder, through build/ripple-benches.toml (signoff/patap.toml with the
# deck bench ripple added; no row of the specification reads it); then benches/ripple_post.py reads each run against
# the model at the same band and pump code (the model bench's parameter set of the corner, RIPPLE_PARAMS) and
# writes build/ripple/CORNER.txt. About an hour of one core a corner.
RIPPLE_CORNERS ?= tt_0p70v_25c ss_0p665v_0c
RIPPLE_PARAMS ?= tests/cases
build/ripple-benches.toml: signoff/patap.toml Makefile
	mkdir -p build
	{ sed -e '0,/^\[library\]/s//[vars]\nrbargs = ""\n\n[library]/' signoff/patap.toml; \
	  printf '\n[[bench]]\nname = "ripple"\ndeck = "build/ripple/ripple.sp"\npost = "python3 benches/ripple_post.py"\nminutes = 180\n'; \
	  printf '\n[[bench]]\nname = "ripple_blocks"\ncommand = "python3 benches/ripple_blocks.py $$rbargs"\n'; \
	  printf 'cell = %s\nminutes = 60\n' '$(PFD_CELLS)'; } > $@
build/ripple/ripple.sp: benches/loop.sp tools/ripple_deck.py
	$(PYTHON) tools/ripple_deck.py --out $@
ripple: venv built-netlists build/ripple-benches.toml build/ripple/ripple.sp
	status=0; for c in $(RIPPLE_CORNERS); do signoff sim build/ripple-benches.toml ripple --corner $$c \
	  --out build/signoff/ripple-$$c > build/ripple/sim-$$c.log 2>&1 & done; wait; \
	for c in $(RIPPLE_CORNERS); do $(PYTHON) benches/ripple_post.py --dir build/signoff/ripple-$$c/spec/ripple/$$c \
	  --params $(RIPPLE_PARAMS)/params_$$c.json | tee build/ripple/$$c.txt || status=1; done; exit $$status
# One other lock point under the ripple at one corner (CORNER): RIPPLE_POINT = RATE_GHZ,BAND,CODE,VCTL0 (the rate, the
# band and pump code, and the vctl the run starts from: the model's lock point there), into build/signoff/ripple-TAG.
RIPPLE_POINT ?=
RIPPLE_TAG ?= point-$(CORNER)
ripple-point: venv built-netlists
	@test -n "$(RIPPLE_POINT)" || { echo "make ripple-point: say RIPPLE_POINT=RATE_GHZ,BAND,CODE,VCTL0"; exit 1; }
	mkdir -p build/ripple
	$(PYTHON) tools/ripple_deck.py --out build/ripple/$(RIPPLE_TAG).sp --point $(RIPPLE_POINT)
	{ cat signoff/patap.toml; printf '\n[[bench]]\nname = "ripple"\ndeck = "build/ripple/$(RIPPLE_TAG).sp"\n'; \
	  printf 'post = "python3 benches/ripple_post.py"\nminutes = 180\n'; } > build/ripple/$(RIPPLE_TAG).toml
	signoff sim build/ripple/$(RIPPLE_TAG).toml ripple --corner $(CORNER) --out build/signoff/ripple-$(RIPPLE_TAG) \
	  > build/ripple/sim-$(RIPPLE_TAG).log 2>&1
	set -o pipefail; $(PYTHON) benches/ripple_post.py --dir build/signoff/ripple-$(RIPPLE_TAG)/spec/ripple/$(CORNER) \
	  --params $(RIPPLE_PARAMS)/params_$(CORNER).json --point $$(echo $(RIPPLE_POINT) | cut -d, -f1-3) \
	  | tee build/ripple/$(RIPPLE_TAG).txt
# The blocks behind the ripple's two effects that the model leaves out, at one corner (benches/ripple_blocks.py: the
# open-loop line's and the reference path's (ck_p -> ph0) slopes against vctl and their ratio rho, and the detector's
# offset at vctl points around the lock point and its slope sigma), through build/ripple-benches.toml's command bench
# ripple_blocks, into build/signoff/ripple-blocks-$(CORNER). RB_ARGS: --band B --code C --vctl V0 [--period-ps 250]
# [--dv 0.02] [--points 5]. No row of the specification reads it.
RB_ARGS ?= --band 6 --code 8 --vctl 0.367
ripple-blocks: venv built-netlists build/ripple-benches.toml
	signoff sim build/ripple-benches.toml ripple_blocks --corner $(CORNER) -D "rbargs=$(RB_ARGS)" \
	  --out build/signoff/ripple-blocks-$(CORNER)

# The loop deck at one corner (CORNER) from another band and vctl preset (LOOP_POINT = BAND,VCTL0), its pump code
# as the bench's, into build/signoff/loop-point-CORNER-BAND-VCTL0; then where its samplers changed against the
# loop's phase error (tools/sampler_crossings.py): a start on the short side shows the tap-4 sampler's decision, the
# loop bench's own start (long side) the tap-8 sampler's. A diagnostic of the lock test; no row reads it.
LOOP_POINT ?=
loop-point: venv built-netlists
	@test -n "$(LOOP_POINT)" || { echo "make loop-point: say LOOP_POINT=BAND,VCTL0"; exit 1; }
	mkdir -p build/loop-point
	set -eo pipefail; b=$$(echo "$(LOOP_POINT)" | cut -d, -f1); v=$$(echo "$(LOOP_POINT)" | cut -d, -f2); \
	tag=$(CORNER)-$$b-$$v; deck=build/loop-point/$$tag.sp; \
	sed -e "s/^\.func vctl0f(t) = .*/.func vctl0f(t) = {$$v}/" -e "s/^\.func bandcode(t) = .*/.func bandcode(t) = {$$b}/" \
	  benches/loop.sp > $$deck; \
	grep -qx ".func vctl0f(t) = {$$v}" $$deck && grep -qx ".func bandcode(t) = {$$b}" $$deck; \
	{ cat signoff/patap.toml; printf '\n[[bench]]\nname = "loop_point"\ndeck = "%s"\npost = "python3 benches/loop_post.py"\nminutes = 40\n' $$deck; } \
	  > build/loop-point/$$tag.toml; \
	signoff sim build/loop-point/$$tag.toml loop_point --corner $(CORNER) --out build/signoff/loop-point-$$tag \
	  > build/loop-point/$$tag.log 2>&1; \
	$(PYTHON) tools/sampler_crossings.py build/signoff/loop-point-$$tag/spec/loop_point/$(CORNER) | tee build/loop-point/$$tag.txt

# The trim ROM is generated from the table (the one source, which the model reads too) and committed: built-rom
# writes build/rtl/patap_icp_trim.sv (CI builds it, and signoff's [[rebuilt]] check compares it with the committed
# rtl/patap_icp_trim.sv), trim-rom copies it over the committed one. The generator reads the table with the model's
# own reader (model.trim.load_table), so it runs in build/venv.
built-rom: venv
	mkdir -p build/rtl
	$(PYTHON) tools/trim_rom.py --table rtl/icp_trim.memh --out build/rtl/patap_icp_trim.sv

trim-rom: built-rom
	cp build/rtl/patap_icp_trim.sv rtl/patap_icp_trim.sv

# The logic bench's straddle plant (tests/cases/sampler_thresholds.json, its one source): at every corner the loop
# bench's run (the long-side pull-in, where t8 changes) and a loop-point run from the short side (where t4 changes,
# SAMPLER_POINTS: each corner's BAND,VCTL0, the loop bench's band or a faster one, whose lock vctl lies low
# enough that a start near the top of the compliance starts short), ten runs on as many cores, then
# tools/sampler_thresholds.py. About ten minutes of one core a run.
SAMPLER_POINTS = tt_0p70v_25c:5,0.5 ss_0p665v_100c:2,0.5 ss_0p665v_0c:2,0.5 ff_0p735v_0c:9,0.55 ff_0p735v_100c:8,0.55
sampler-thresholds: venv built-netlists
	mkdir -p build/loop-point
	set -o pipefail; status=0; pids=(); \
	for cp in $(SAMPLER_POINTS); do c=$${cp%%:*}; \
	  signoff sim signoff/patap.toml loop --corner $$c --out build/signoff/loop-$$c > build/loop-point/loop-$$c.log 2>&1 & pids+=($$!); \
	  make -s loop-point CORNER=$$c LOOP_POINT=$${cp#*:} > build/loop-point/point-$$c.log 2>&1 & pids+=($$!); done; \
	for p in "$${pids[@]}"; do wait $$p || status=1; done; [ $$status = 0 ] || { echo "a run failed (build/loop-point/*.log)"; exit 1; }; \
	args=(); for cp in $(SAMPLER_POINTS); do c=$${cp%%:*}; p=$${cp#*:}; \
	  args+=(--corner $$c build/signoff/loop-$$c/spec/loop/$$c build/signoff/loop-point-$$c-$${p/,/-}/spec/loop_point/$$c); done; \
	rev=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!build' || echo '+uncommitted'); \
	$(PYTHON) tools/sampler_thresholds.py "$${args[@]}" --commit-long $$rev --commit-short $$rev --points "$(SAMPLER_POINTS)"

# Every design input made again from the cells, in order, each step a target of its own; the chain stops at the
# first step that fails (each is a recipe line of design-inputs):
#   design-inputs-models   the model bench at each of DI_CORNERS at each of DI_LOADS (1x: the locked 0.15 fF, 2x:
#                          --at cwire=0.3e-15), DI_JOBS runs at once, one core each, into build/design-inputs/model-C-L
#                          (its command in model-C-L.run, its output in model-C-L.log; a run that fails or leaves a row
#                          not measured fails the step); on a committed tree only, as each set names the commit that its
#                          run ran on (build/design-inputs/commit)
#   design-inputs-params   each run's parameter set copied to tests/cases/params_C.json (1x) or
#                          tests/cases/wire2x/params_C.json (2x) by benches/model.py --copy, naming its run and commit
#   design-inputs-trim     the trim table rtl/icp_trim.memh from the ten sets (model.trim; its first line gives the
#                          command), then its ROM (make trim-rom)
#   design-inputs-presets  the loop bench's presets spice/loop_presets.inc from the ten sets and the table
#                          (tools/loop_presets.py --write), which benches/loop.sp includes and the mismatch, rbias and
#                          mismatch-loop benches read
#   design-inputs-logic    the logic bench's recorded sets: it reads the copies themselves (tests/cases/params_ss_*,
#                          params_ff_*, and params_tt_0p70v_25c.json outside a signoff run); the step fails unless each
#                          names its run on this chain's commit
#   sampler-thresholds     tests/cases/sampler_thresholds.json (ten loop runs, above)
# About 100 core-minutes in all (the model runs 6 to 16 minutes of one core each, the loop runs about 10).
DI_CORNERS = tt_0p70v_25c ss_0p665v_100c ss_0p665v_0c ff_0p735v_0c ff_0p735v_100c
DI_LOADS = 1x 2x
DI_JOBS ?= $(shell nproc)
DI_OUT = build/design-inputs
DI_CWIRE_1x = 0.15e-15
DI_CWIRE_2x = 0.3e-15
DI_AT_1x =
DI_AT_2x = --at cwire=$(DI_CWIRE_2x)
DI_CASES_1x = tests/cases
DI_CASES_2x = tests/cases/wire2x
DI_SETS = $(foreach c,$(DI_CORNERS),$(foreach l,$(DI_LOADS),$(DI_CASES_$(l))/params_$(c).json))
LOOP_PRESETS = spice/loop_presets.inc
design-inputs: venv built-netlists
	$(MAKE) design-inputs-models
	$(MAKE) design-inputs-params
	$(MAKE) design-inputs-trim
	$(MAKE) design-inputs-presets
	$(MAKE) design-inputs-logic
	$(MAKE) sampler-thresholds

design-inputs-models: venv built-netlists
	@git diff --quiet HEAD -- . ':!build' || { echo "make design-inputs-models: commit first (each set names the commit that its run ran on)"; exit 1; }
	mkdir -p $(DI_OUT)
	git rev-parse --short HEAD > $(DI_OUT)/commit
	$(foreach c,$(DI_CORNERS),$(foreach l,$(DI_LOADS),rm -rf $(DI_OUT)/model-$(c)-$(l); \
	  echo "signoff sim signoff/patap.toml model --corner $(c) $(DI_AT_$(l)) -j 1 --out $(DI_OUT)/model-$(c)-$(l)" \
	  | tr -s ' ' > $(DI_OUT)/model-$(c)-$(l).run;))
	set -o pipefail; ls $(foreach c,$(DI_CORNERS),$(foreach l,$(DI_LOADS),$(DI_OUT)/model-$(c)-$(l).run)) \
	  | xargs -P $(DI_JOBS) -I{} bash -c 'f={}; $$(cat $$f) > $${f%.run}.log 2>&1 && ! grep -E "^row .*, not measured" $${f%.run}.log \
	    || { echo "failed: $$(cat $$f) ($${f%.run}.log)"; exit 1; }'

design-inputs-params: venv
	set -e; commit=$$(cat $(DI_OUT)/commit); $(foreach c,$(DI_CORNERS),$(foreach l,$(DI_LOADS), \
	  dirs=($$(ls -d $(DI_OUT)/model-$(c)-$(l)/spec/model/*/)); \
	  [ $${#dirs[@]} = 1 ] || { echo "$(DI_OUT)/model-$(c)-$(l): one run folder expected, found $${#dirs[@]}"; exit 1; }; \
	  $(PYTHON) benches/model.py --copy $${dirs[0]%/} --to $(DI_CASES_$(l))/params_$(c).json \
	    --run "$$(cat $(DI_OUT)/model-$(c)-$(l).run)" --commit $$commit;))

design-inputs-trim: venv
	$(PYTHON) -m model.trim $(DI_SETS:%=--params %) --write rtl/icp_trim.memh
	$(MAKE) trim-rom

design-inputs-presets: venv
	$(PYTHON) tools/loop_presets.py $(foreach l,$(DI_LOADS),--load $(DI_CWIRE_$(l)) $(foreach c,$(DI_CORNERS),$(DI_CASES_$(l))/params_$(c).json)) \
	  --table rtl/icp_trim.memh --write $(LOOP_PRESETS)

# benches/logic.py's own readers: the sets it reads outside a signoff run (TT_CASE, extra_params) and the run that
# each names (recorded_from), which must be this chain's commit's.
define DI_LOGIC_CHECK
import importlib.util, os, sys
spec = importlib.util.spec_from_file_location("logic_bench", "benches/logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)
commit = os.environ["DI_COMMIT"]
for path in [bench.TT_CASE] + bench.extra_params(type("Args", (), {"extra": None})()):
    run = bench.recorded_from(path)
    print(f"{os.path.relpath(path)}: {run}")
    if f"on commit {commit}" not in run:
        sys.exit(f"{os.path.relpath(path)}: its run is not on this chain's commit {commit}")
endef
export DI_LOGIC_CHECK
design-inputs-logic: venv
	DI_COMMIT=$$(cat $(DI_OUT)/commit) $(PYTHON) -c "$$DI_LOGIC_CHECK"

logic: venv
	signoff sim signoff/patap.toml logic --out build/signoff/logic

# The flow alone (bench flow: flow/run.sh into the bench's run folder, then each corner timed in its own session).
flow: venv
	signoff sim signoff/patap.toml flow --out build/signoff/flow

help:
	@sed -n 's/^#   make /make /p' Makefile

# The plots from a whole signoff run's folder: RUN (below; default build/signoff/patap, what the last `make signoff`
# left, or a folder of CI's run), named by RUN_AS (the command and the commit; default the folder and this tree's
# commit), which goes to doc/plots/run.txt for the datasheet. Each plot is removed first, so that one that the run
# can't draw is missing rather than another run's. The routed block is drawn with the klayout module of $PYTHON_EXE
# (the machine's EDA Python, not build/venv). The jitter plot reads the model bench's jitter_sources.json at tt and
# comes last: where the run has none, the target fails there, the other plots drawn.
PYTHON_EXE ?= /opt/eda/bin/python3
TT = tt_0p70v_25c
FLOW_GDS ?= $(RUN)/spec/flow/$(TT)/flow/results/asap7/patap_ctrl/base/6_final.gds
PLOTS = tuning lock_tt step_tt ctrl_layout jitter_sources
plots: venv
	test -d $(RUN)/spec || { echo "make plots: no run folder $(RUN)/spec (say RUN=...)"; exit 1; }
	rm -f $(PLOTS:%=doc/plots/%.png)
	echo "# Written by make plots: the run that the plots of this folder are drawn from (tools/datasheet.py reads it)." > doc/plots/run.txt
	if [ -n "$$RUN_AS" ]; then echo "$$RUN_AS" >> doc/plots/run.txt; else \
	  echo "the signoff run in $(RUN), plotted on commit $$(git rev-parse --short HEAD)" >> doc/plots/run.txt; fi
	$(PYTHON) benches/tuning_plot.py --out doc/plots/tuning.png $(RUN)/spec/tuning/*
	$(PYTHON) benches/loop_post.py --dir $(RUN)/spec/loop/$(TT) --plot doc/plots/lock_tt.png
	$(PYTHON) benches/step.py --dir $(RUN)/spec/step/$(TT) --plot doc/plots/step_tt.png
	$(PYTHON_EXE) tools/layout_plot.py --gds $(FLOW_GDS) --out doc/plots/ctrl_layout.png
	$(PYTHON) tools/jitter_plot.py --json $(RUN)/spec/model/$(TT)/jitter_sources.json --out doc/plots/jitter_sources.png

signoff: venv built-netlists
	signoff run signoff/patap.toml

# The layout step on ASAP7: every bench of signoff/patap.toml that runs a deck or names a cell, at every locked corner with every wire load doubled
# (--at cwire=0.3e-15), on all the cores, into build/wire2x; signoff sim's output goes to build/wire2x.log and the
# run's command and commit to build/wire2x.run. WIRE2X_BENCHES, WIRE2X_JOBS and WIRE2X_OUT run a part of it (some
# benches, on fewer cores, into another folder, whose .log and .run lie beside it). Then tools/wire2x_decks.py reads every deck that the run left and
# fails unless each carried cwire = 0.3e-15. A failed or timed-out run leaves its row out of spec/values.csv (the
# log's 'not measured' lines name it); the target ends with signoff sim's status, or 1 if the deck check failed.
# The flow (a bench with no deck and no cell) times the kit's logic libraries: no wire load of the analog bears on it.
WIRE2X_BENCHES = $(shell $(PYTHON) -c 'import tomllib; print(" ".join(b["name"] for b in tomllib.load(open("signoff/patap.toml", "rb"))["bench"] if b.get("cell") or b.get("deck")))')
WIRE2X_JOBS ?= $(shell nproc)
WIRE2X_OUT ?= build/wire2x
wire2x: venv built-netlists
	@mkdir -p build
	echo "make wire2x (signoff sim signoff/patap.toml $(WIRE2X_BENCHES) --at cwire=0.3e-15 -j $(WIRE2X_JOBS)) on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!build' || echo ' with uncommitted changes')" > $(WIRE2X_OUT).run
	set -o pipefail; status=0; \
	signoff sim signoff/patap.toml $(WIRE2X_BENCHES) --at cwire=0.3e-15 -j $(WIRE2X_JOBS) --out $(WIRE2X_OUT) 2>&1 \
	    | tee $(WIRE2X_OUT).log || status=$$?; \
	$(PYTHON) tools/wire2x_decks.py $(WIRE2X_OUT) $(WIRE2X_BENCHES:%=--bench %) 2>&1 | tee -a $(WIRE2X_OUT).log || status=1; \
	grep -E '^row .*, not measured' $(WIRE2X_OUT).log || true; \
	echo "make wire2x: ended with status $$status (signoff sim and the deck check; $(WIRE2X_OUT).log)"; exit $$status

# doc/wire2x.md from two runs: RUN, the whole signoff run at 0.15 fF (default build/signoff/patap) named by RUN_AS
# (the command and the commit); RUN2X, the doubled run (default build/wire2x), named by RUN2X_AS (default: the
# line that make wire2x wrote to RUN2X.run beside its folder). RUN2X may name several folders, the doubled run's parts
# (make wire2x with WIRE2X_BENCHES and WIRE2X_OUT for each), each named by its own .run line.
RUN ?= build/signoff/patap
RUN2X ?= build/wire2x
# The two names reach the shell through the environment, never as recipe text, so that quotes and backticks in them
# stay text.
export RUN_AS RUN2X_AS
wire2x-doc: venv
	@test -n "$$RUN_AS" || { echo "make wire2x-doc: say RUN_AS='the command and the commit of $(RUN)'"; exit 1; }
	set -e; parts=(); for d in $(RUN2X); do \
	  if [ -n "$$RUN2X_AS" ] && [ "$(words $(RUN2X))" = 1 ]; then name=$$RUN2X_AS; else name=$$(cat $$d.run); fi; \
	  parts+=(--values2x $$d/spec/values.csv --run2x "$$name"); done; \
	$(PYTHON) tools/wire2x_table.py --values $(RUN)/spec/values.csv --run "$$RUN_AS" "$${parts[@]}" --out doc/wire2x.md

# Power by block at tt: tools/power_blocks.py writes build/power_blocks/ (patap_top with each block group's vdd pins
# on its own supply source, the loop deck on it, and a configuration with that deck as the bench power_blocks), then
# the deck runs through signoff at tt (about 10 minutes of one core), then doc/power_blocks.md compares the groups'
# sum with the row power of the whole run RUN (named by RUN_AS). The run's command and commit go to
# build/power_blocks/run.txt before it starts.
power-blocks: venv built-netlists
	@test -n "$$RUN_AS" || { echo "make power-blocks: say RUN_AS='the command and the commit of $(RUN)'"; exit 1; }
	$(PYTHON) tools/power_blocks.py deck --out-dir build/power_blocks
	echo "make power-blocks (signoff sim build/power_blocks/power_blocks.toml power_blocks --corner $(TT)) on commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!build' || echo ' with uncommitted changes')" > build/power_blocks/run.txt
	signoff sim build/power_blocks/power_blocks.toml power_blocks --corner $(TT) --out build/signoff/power-blocks
	$(PYTHON) tools/power_blocks.py doc --dir build/signoff/power-blocks/spec/power_blocks/$(TT) \
	  --run "$$(cat build/power_blocks/run.txt)" --loop-values $(RUN)/spec/values.csv --loop-run "$$RUN_AS" \
	  --corner $(TT) --out doc/power_blocks.md

# The datasheet from a whole signoff run's folder (RUN, named by RUN_AS) and doc/wire2x.md, doc/power_blocks.md,
# doc/plots/ (make plots from the same run), signoff/pending and the pins' and registers' sources.
datasheet: venv
	@test -n "$$RUN_AS" || { echo "make datasheet: say RUN_AS='the command and the commit of $(RUN)'"; exit 1; }
	$(PYTHON) tools/datasheet.py --run $(RUN) --run-as "$$RUN_AS" --out doc/datasheet.md

# The README's table of results, written again between its markers from a whole signoff run's folder (RUN, RUN_AS).
readme-table: venv
	@test -n "$$RUN_AS" || { echo "make readme-table: say RUN_AS='the command and the commit of $(RUN)'"; exit 1; }
	$(PYTHON) tools/results_table.py --values $(RUN)/spec/values.csv --run "$$RUN_AS" --into README.md

test: venv
	$(PYTHON) -m pytest tests -q

clean:
	rm -rf build
