# ---- the proof block: flow/README.md.  Included at the end of the Makefile.
#   make block T=hd          netlist + OpenROAD place and route (build/T/flow)
#   make block-signoff T=hd  merged GDS, Magic + KLayout DRC, LVS, OpenSTA tt/ss
#   make kit-xor T=hd        reports/kit_xor_T.md (our cells XOR the installed kit cells)
#   make pinaccess T=hd      router pin access of every cell pin
#   make flow-times T=hd     block + sign-off on 2 cores (taskset -c 0,1) and on all cores
#   make flow-check T=hd     tests/flow_check.sh (PASS/FAIL lines)
# FLOW_THREADS caps OpenROAD/KLayout threads (global placement stalls at 8 threads).
FLOW_THREADS ?= 2
# the blocks take every cell (versatrack/writers/gen_block.py gives each a role from its name
# and stops on a cell without one); flow-check leaves a cell without a committed Liberty out
# with a row; the kit XOR takes every cell
FLOW_ENV = CELLS="$(CELLS)" THREADS=$(FLOW_THREADS)
.PHONY: block block-signoff kit-xor pinaccess flow-times flow-check flow-cells
flow-cells:
	@echo $(CELLS)
block: $(GDS)
	@$(FLOW_ENV) flow/block.sh $(T)
block-signoff: block
	@$(FLOW_ENV) flow/signoff.sh $(T) all
kit-xor: $(GDS)
	@CELLS="$(CELLS)" THREADS=$(FLOW_THREADS) flow/kit_xor.sh $(T)
pinaccess: $(GDS)
	@$(FLOW_ENV) flow/pinaccess.sh $(T)
flow-times: $(GDS)
	@$(FLOW_ENV) flow/times.sh $(T)
flow-check: $(GDS)
	@CELLS="$(CELLS)" tests/flow_check.sh $(T)
