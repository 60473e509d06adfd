# versatrack: build the cell library from symbolic sources, and sign it off.
#   make                 build every cell of template T (default hd) + views/T/widths.csv
#   make signoff -j8     DRC (Magic full + KLayout deck) between taps and in abutment
#                        arrays, LVS, post-extraction simulation at tt and ss
#   make cell C=inv_x1   rebuild one cell
#   make faults          drop each compactor rule in turn, report which are load-bearing
#   make test            the test suite (tests/run.sh)
SHELL := /bin/bash
# the project's Python is the package versatrack/ of this checkout (python3 -m versatrack.<sub>.<module>)
export PYTHONPATH := $(CURDIR)$(if $(PYTHONPATH),:$(PYTHONPATH))
T ?= hd
# the cells of template T, in the order of its views, and its corners: its data
# (templates/T.tcl: `cells`, `corners`) through the retargeter's export (retarget/export.tcl,
# build/T/template.json; its make form build/T/template.mk gives CELLS_T, CELLS_T_<kind>,
# VIEWS_CORNERS_T).  hv saffscan_x1 keeps its latch-up tap column (docs/hv.md, docs/format.md)
TPLMK := build/$(T)/template.mk
include $(TPLMK)
$(TPLMK): templates/$(T).tcl retarget/export.tcl retarget/template.tcl $(wildcard cells/*.tcl) versatrack/io/template.py
	@mkdir -p $(dir $@); python3 -m versatrack.io.template $(T) --make > $@.tmp && mv $@.tmp $@
CELLS := $(CELLS_$(T))
# the cells with views (LEF library, Liberty, Verilog, CDL, datasheets): every cell with a
# function or a bit (the physical cells have LEF, Liberty and Verilog too)
VCELLS := $(CELLS)
SCOPE_CELLS := $(CELLS) pufsram_x1 arbstage_x1 arblatch_x1 trngsa_x1
SCOPE_CORNERS := tt ss ff
SCOPE_MACROS := puf_array
# cells with a logic function checked against models/<cell>.v after extraction
B := build/$(T)
LIB := vtr_$(T)
RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(RC)
RETARGET := $(wildcard retarget/*.tcl) versatrack/writers/gds_post.py versatrack/io/gds.py templates/$(T).tcl

GDS := $(CELLS:%=$(B)/gds/$(LIB)__%.gds)
TEMPLATES := hd hv
# kit neighbours for the abutment arrays (read from $PDK_ROOT at build time);
# no 4.07 um kit library is installed, so hv arrays have our cells only
KIT_NEIGHBOURS_hd := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__tapvpwrvgnd_1
KIT_NEIGHBOURS_hv := none
.PHONY: all lib cells signoff signoff-all test faults cell clean ci-quick scope-cells scope-corners scope-macros arr-apart arr-pitch build-cells
# every template's library
all:
	@for t in $(TEMPLATES); do $(MAKE) --no-print-directory T=$$t lib || exit 1; done
signoff-all:
	@for t in $(TEMPLATES); do $(MAKE) --no-print-directory -k T=$$t signoff; done
lib: $(GDS) views/$(T)/widths.csv

cells: $(GDS)
# every cell of the template (built and signed off); views-cells: those with views
build-cells:
	@echo $(CELLS)
scope-cells:
	@echo $(SCOPE_CELLS)
scope-corners:
	@echo $(SCOPE_CORNERS)
scope-macros:
	@echo $(SCOPE_MACROS)
arr-apart:
	@echo $(ARR_APART_$(T))
arr-pitch:
	@echo $(ARR_TAPPITCH)

# One cell: Magic runs the retargeter; the .mag, .gds, .lef and width record
# appear together or not at all.
$(B)/gds/$(LIB)__%.gds: cells/%.tcl $(RETARGET)
	@mkdir -p $(B)/log
	@VTR_TEMPLATE=templates/$(T).tcl VTR_CELL=$< VTR_OUT=$(B) $(MAGIC) retarget/vtr.tcl </dev/null >$(B)/log/$*.build 2>&1 \
	  || { grep -E "vtr:|ERROR|line" $(B)/log/$*.build >&2; exit 1; }
	@python3 -m versatrack.writers.gds_post $@ $(B)/gds/$(LIB)__$*.implants
	@grep "^vtr:" $(B)/log/$*.build

cell: $(B)/gds/$(LIB)__$(C).gds

views/$(T)/widths.csv: $(GDS) versatrack/writers/widths.py
	@mkdir -p views/$(T)
	python3 -m versatrack.writers.widths $(T) $(CELLS) > $@.tmp && mv $@.tmp $@
	@cat $@

# ---- sign-off: each check leaves a one-line result in $(B)/so/<cell>.<check>
SO := $(B)/so
CHECKS := lvs sim_tt sim_ss tb_magic tb_klayout arr_magic arr_klayout
RESULTS := $(foreach c,$(CELLS),$(foreach k,$(CHECKS),$(SO)/$(c).$(k)))
# extracted netlists are named so that make keeps them (not intermediate)
LVSNET := $(CELLS:%=$(B)/lvs/$(LIB)__%.spice)
signoff: $(LVSNET) $(RESULTS) $(SO)/mix.magic $(SO)/mix.klayout

$(B)/lvs/$(LIB)__%.spice: $(B)/gds/$(LIB)__%.gds
	@signoff/extract.sh $(T) $* >/dev/null

$(SO)/%.lvs: $(B)/lvs/$(LIB)__%.spice schematics/$(T)/$(LIB)__%.cdl
	@mkdir -p $(SO); signoff/lvs.sh $(T) $* > $@ 2>&1 || true; tail -1 $@

$(SO)/%.sim_tt: $(B)/lvs/$(LIB)__%.spice versatrack/signoff/funcsim.py versatrack/signoff/seqsim.py versatrack/signoff/pufsim.py versatrack/io/puf.py versatrack/io/spice.py versatrack/io/verilog.py versatrack/sim/options.py versatrack/sim/batch.py versatrack/io/template.py templates/$(T).tcl
	@mkdir -p $(SO); python3 -m versatrack.signoff.funcsim --template $(T) --cell $* --netlist $(B)/pex/$(LIB)__$*.spice --corner tt --out $(B)/sim/$*_tt.log > $@.log 2>&1; \
	  r=$$(tail -1 $@.log); echo "sim_tt $(LIB)__$* $$r" > $@; cat $@
$(SO)/%.sim_ss: $(B)/lvs/$(LIB)__%.spice versatrack/signoff/funcsim.py versatrack/signoff/seqsim.py versatrack/signoff/pufsim.py versatrack/io/puf.py versatrack/io/spice.py versatrack/io/verilog.py versatrack/sim/options.py versatrack/sim/batch.py versatrack/io/template.py templates/$(T).tcl
	@mkdir -p $(SO); python3 -m versatrack.signoff.funcsim --template $(T) --cell $* --netlist $(B)/pex/$(LIB)__$*.spice --corner ss --out $(B)/sim/$*_ss.log > $@.log 2>&1; \
	  r=$$(tail -1 $@.log); echo "sim_ss $(LIB)__$* $$r" > $@; cat $@

# row length between tap cells in a block: twice the tapcell distance of flow/cfg/<T>.cfg
ARR_TAPPITCH := $(shell echo $$((2 * $$(sed -n 's/^TAP_DIST=//p' flow/cfg/$(T).cfg))))
ARR_H = $(shell python3 -m versatrack.io.template $(T) height 1000)
ARR_SEED ?= 1
# hv: a 1-site fill never stands between two taps: its HVNTM alone (0.55 um) would be under
# hvntm.1 (0.7 um) (docs/hv.md "HVNTM"; tests/run.sh plants the pair and sees it fail)
ARR_APART_hv := fill1 tap
KITREF := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
ARR_KITVIEWS = $(if $(filter-out none,$(KIT_NEIGHBOURS_$(T))),$(KITREF)/lef/sky130_fd_sc_hd.lef $(KITREF)/gds/sky130_fd_sc_hd.gds)
# Magic rules on layers Magic derives itself (templates/<T>.tcl magic_derived)
MAGIC_DERIVED = $(shell sed -n 's/^[[:space:]]*magic_derived {\(.*\)}.*/\1/p' templates/$(T).tcl)
# Test arrangements as a user's flow streams them (signoff/plainarr.py): plain instances of
# the built cell GDS placed by the committed library LEF, written by KLayout: tb_X
# [tap][X][tap], arr_L every pair in both orientations in three rows mirrored across shared
# rails, mix_<lib> own cells in six rows of shuffled orders (seed ARR_SEED)
ARRSTAMP := $(B)/arrgds/.built
$(ARRSTAMP): $(GDS) views/$(T)/$(LIB).lef signoff/plainarr.py
	@rm -rf $(B)/arrgds; mkdir -p $(B)/arrgds $(B)/log
	@klayout -b -r signoff/plainarr.py -rd lef="$(abspath views/$(T)/$(LIB).lef) $(filter %.lef,$(ARR_KITVIEWS))" \
	  -rd gds="$(abspath $(GDS)) $(filter %.gds,$(ARR_KITVIEWS))" -rd cells="$(CELLS:%=$(LIB)__%)" \
	  -rd kit="$(filter-out none,$(KIT_NEIGHBOURS_$(T)))" -rd tap=$(LIB)__tap -rd height=$(ARR_H) -rd pitch=$(ARR_TAPPITCH) \
	  -rd apart="$(ARR_APART_$(T):%=$(LIB)__%)" -rd seed=$(ARR_SEED) -rd out=$(abspath $(B)/arrgds) > $(B)/log/plainarr.log 2>&1 \
	  || { tail -5 $(B)/log/plainarr.log; exit 1; }
	@grep "^plainarr OK" $(B)/log/plainarr.log | cut -c1-160 || { tail -3 $(B)/log/plainarr.log; exit 1; }
	@touch $@

$(SO)/%.tb_magic: $(ARRSTAMP)
	@mkdir -p $(SO); signoff/drc_magic.sh $(T) tb_$(LIB)__$* $(B)/arrgds/tb_$(LIB)__$*.gds > $@ 2>&1 || true; tail -1 $@
$(SO)/%.tb_klayout: $(ARRSTAMP)
	@mkdir -p $(SO); signoff/drc_klayout.sh $(B)/arrgds/tb_$(LIB)__$*.gds tb_$(LIB)__$* > $@ 2>&1 || true; grep klayout_drc $@ | tail -1
$(SO)/%.arr_magic: $(ARRSTAMP)
	@mkdir -p $(SO); signoff/drc_magic.sh $(T) arr_$(LIB)__$* $(B)/arrgds/arr_$(LIB)__$*.gds > $@ 2>&1 || true; tail -1 $@
$(SO)/%.arr_klayout: $(ARRSTAMP)
	@mkdir -p $(SO); signoff/drc_klayout.sh $(B)/arrgds/arr_$(LIB)__$*.gds arr_$(LIB)__$* > $@ 2>&1 || true; grep klayout_drc $@ | tail -1
$(SO)/mix.magic: $(ARRSTAMP)
	@mkdir -p $(SO); MAGIC_DERIVED="$(MAGIC_DERIVED)" signoff/drc_magic.sh $(T) mix_$(LIB) $(B)/arrgds/mix_$(LIB).gds > $@ 2>&1 || true; tail -1 $@
$(SO)/mix.klayout: $(ARRSTAMP)
	@mkdir -p $(SO); signoff/drc_klayout.sh $(B)/arrgds/mix_$(LIB).gds mix_$(LIB) > $@ 2>&1 || true; grep klayout_drc $@ | tail -1

# ---- the planted fault: drop one compactor rule, rebuild, Magic DRC must fail
RULE ?= licon.11
fault:
	@tests/fault.sh $(T) "$(RULE)" $(CELLS)
faults:
	@tests/fault.sh $(T) all $(CELLS)

test:
	tests/run.sh

ci-quick:
	$(MAKE) -j$$(nproc) all
	tests/run.sh --quick

clean:
	rm -rf build
include mk/flow.mk
include mk/views.mk
