# ---- full views of every cell: views/README.md.  Included at the end of the Makefile.
#   make views T=hd         regenerate LEF, Liberty (all corners), Verilog, CDL/SPICE, datasheets
#                           into build/T/views and copy the small ones into views/T/
#   make views-build T=hd   the same without touching views/T/ (what tests/views_check.sh compares)
#   make views-char T=hd    characterization only (build/T/char); VIEWS_JOBS workers (default: nproc)
#   make views-times T=hd   characterization on all cores and on 2 (taskset -c 0,1) -> reports/char_times_T.txt
#   make views-seqtest T=hd sequential code paths on the test flip-flop tests/cases/vtr_hd__tdffr_x1.cdl
#   make views-check T=hd   tests/views_check.sh (PASS/FAIL lines)
# Cells: VCELLS (the Makefile: every cell); an identity cell (kind puf) is characterized at its
# template's stated offset (versatrack/char/cellinfo.py puf_info).
# Corners: the template's corners marked for the views (templates/<T>.tcl `corners`, views 1; ff is
# known but left out: with it the hd characterization does not fit the 60-minute CI on 2 cores); VIEWS_GRID 7 (7x7 tables) or 5.
VIEWS_CORNERS ?= $(VIEWS_CORNERS_$(T))
VIEWS_GRID ?= 7
VIEWS_JOBS ?= $(shell nproc)
VIEWS_SITE := $(shell sed -n 's/^[[:space:]]*site[[:space:]]\+\([a-z0-9_]\+\).*/\1/p' templates/$(T).tcl | head -1)
VB := $(B)/views
VCHAR := $(B)/char/.done
VIEWS_LIBS := $(VIEWS_CORNERS:%=$(VB)/$(LIB)__%.lib)
VIEWS_SMALL := $(VB)/$(LIB).lef $(VIEWS_LIBS) $(VB)/$(LIB).v $(VB)/$(LIB)_blackbox.v \
	$(VB)/$(LIB).cdl $(VB)/$(LIB).spice
CHAR_SRC := $(wildcard versatrack/sim/ngspice.py versatrack/sim/options.py versatrack/sim/search.py versatrack/char/rcreduce.py versatrack/char/cellinfo.py versatrack/char/vchar.py versatrack/char/conventions.py versatrack/char/netprep.py versatrack/char/bench.py versatrack/char/comb.py versatrack/char/seqarcs.py versatrack/char/constraints.py versatrack/char/power.py versatrack/signoff/funcsim.py versatrack/char/sequential.json \
	versatrack/io/spice.py versatrack/io/verilog.py versatrack/io/liberty.py versatrack/io/puf.py) \
	$(wildcard $(VCELLS:%=models/%.v))
PEXNET := $(VCELLS:%=$(B)/pex/$(LIB)__%.spice)
.PHONY: views views-build views-lef views-lib views-char views-v views-cdl views-ds views-times \
	views-seqtest views-check views-cells views-corners

views-build: $(VIEWS_SMALL) $(VB)/datasheets/.done
views: views-build
	@mkdir -p views/$(T)/datasheets reports
	@python3 -m versatrack.checks.lef_pincheck $(VB)/$(LIB).lef $(B)/gds --areas | grep "area" | sed 's/^ *area //' > reports/pin_areas_$(T).txt
	@cp $(VIEWS_SMALL) views/$(T)/
	@cp $(VB)/datasheets/*.md views/$(T)/datasheets/
	@echo "views: copied into views/$(T)/"
views-lef: $(VB)/$(LIB).lef
views-lib: $(VIEWS_LIBS)
views-char: $(VCHAR)
views-v: $(VB)/$(LIB).v
views-cdl: $(VB)/$(LIB).cdl
views-ds: $(VB)/datasheets/.done

# the parasitic netlist is written by the same extraction as the LVS netlist
$(B)/pex/$(LIB)__%.spice: $(B)/lvs/$(LIB)__%.spice
	@test -f $@

$(VB)/$(LIB).lef: $(GDS) versatrack/writers/lef_lib.py versatrack/io/template.py versatrack/io/lef.py versatrack/io/gds.py
	@mkdir -p $(VB)
	@python3 -m versatrack.writers.lef_lib $@ $(VIEWS_SITE) $(B)/gds $(CELLS:%=$(B)/lef/$(LIB)__%.lef)

$(VCHAR): $(PEXNET) $(CHAR_SRC)
	@mkdir -p $(B)/char
	@python3 -m versatrack.char.vchar --template $(T) --cells "$(VCELLS)" --corners "$(subst $() ,$(comma),$(VIEWS_CORNERS))" \
	  --jobs $(VIEWS_JOBS) --grid $(VIEWS_GRID) --out $(B)/char > $(B)/char/vchar.log 2>&1; \
	  rc=$$?; grep "ERROR" $(B)/char/vchar.log | head -5; tail -1 $(B)/char/vchar.log; exit $$rc
	@touch $@
comma := ,

$(VB)/$(LIB)__%.lib: $(VCHAR) versatrack/writers/libwrite.py versatrack/io/lef.py versatrack/io/liberty.py
	@mkdir -p $(VB)
	@python3 -m versatrack.writers.libwrite --template $(T) --corner $* --cells "$(VCELLS)" --char $(B)/char --lef $(B)/lef -o $@

$(VB)/$(LIB).v $(VB)/$(LIB)_blackbox.v: $(VB)/$(LIB)__$(firstword $(VIEWS_CORNERS)).lib versatrack/writers/verilog.py versatrack/io/liberty.py
	@python3 -m versatrack.writers.verilog --template $(T) --cells "$(VCELLS)" --lib $< --info $(B)/char/run \
	  --out $(VB)/$(LIB).v --blackbox $(VB)/$(LIB)_blackbox.v

$(VB)/$(LIB).cdl $(VB)/$(LIB).spice: $(VCHAR) versatrack/writers/cdl.py versatrack/io/spice.py $(VCELLS:%=schematics/$(T)/$(LIB)__%.cdl)
	@python3 -m versatrack.writers.cdl --template $(T) --cells "$(VCELLS)" --cdl $(VB)/$(LIB).cdl --spice $(VB)/$(LIB).spice --info $(B)/char/run

$(B)/pic/%.png: $(B)/gds/$(LIB)__%.gds vgen/gds_png.py
	@mkdir -p $(B)/pic
	@klayout -b -r vgen/gds_png.py -rd gds=$(abspath $<) -rd out=$(abspath $@) -rd width=480 >/dev/null

$(VB)/datasheets/.done: $(VIEWS_LIBS) $(VCELLS:%=$(B)/pic/%.png) versatrack/writers/datasheet.py views/$(T)/widths.csv
	@mkdir -p $(VB)/datasheets
	@python3 -m versatrack.writers.datasheet --template $(T) --cells "$(VCELLS)" --corners "$(VIEWS_CORNERS)" \
	  --libdir $(VB) --char $(B)/char --out $(VB)/datasheets
	@touch $@

views-times: $(PEXNET)
	@T=$(T) CELLS="$(VCELLS)" CORNERS="$(VIEWS_CORNERS)" GRID=$(VIEWS_GRID) tests/views_times.sh

views-seqtest:
	@T=$(T) tests/views_seqtest.sh

views-cells:
	@echo $(VCELLS)
views-corners:
	@echo $(VIEWS_CORNERS)
views-check:
	@tests/views_check.sh $(T)

# figures read from the Liberty files: constraints at the first and last index pair beside the
# copy of the 743c6c8 views (tests/cases/views_743c6c8), and each corner's own max_capacitance
.PHONY: liberty-tables
liberty-tables:
	@python3 -m versatrack.checks.libaudit tables constraints $(foreach c,$(VIEWS_CORNERS),tests/cases/views_743c6c8/$(T)/$(LIB)__$(c).lib views/$(T)/$(LIB)__$(c).lib)
	@python3 -m versatrack.checks.libaudit tables maxcap $(VIEWS_CORNERS:%=views/$(T)/$(LIB)__%.lib)
