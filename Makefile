# evertemp-adders: 3.3 V thick-oxide cells for IHP SG13G2

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# Cells built so far
CELLS := evt_inv_1 evt_buf_1 evt_tiehi evt_tielo evt_tap evt_fill_1 evt_fill_2 evt_fill_4 evt_ema_1 evt_ama2_1 evt_sma_1 evt_ama1_1 evt_exa_1 evt_axa3_1

SYNTH := $(wildcard synth/*.tcl)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all cells extract lib corners compare datasheet verilog lef views block exhaustive test study signoff check \
	pending clean

# A recipe that fails leaves no target behind
.DELETE_ON_ERROR:

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CI_CORNERS := tt_3p30V_27C ss_3p00V_125C
MORE_CORNERS := tt_3p30V_m40C tt_3p30V_125C ss_3p00V_m40C ff_3p60V_m40C

all: cells

cells: $(GDS)

build/gds/%.gds: cells/%.spice $(SYNTH)
	@mkdir -p build/log
	@start=$$(date +%s); \
	CELL=$* $(MAGIC) synth/synth.tcl </dev/null >build/log/synth_$*.log 2>&1 \
		|| { tail -n 5 build/log/synth_$*.log; exit 1; }; \
	grep '^synth $*:' build/log/synth_$*.log; \
	echo "time synth $*: $$(( $$(date +%s) - start )) s"

# Netlists that the characteriser and signoff simulate
extract: cells
	@start=$$(date +%s); \
	signoff extract signoff/evertemp.toml $(CELLS) >/dev/null || exit 1; \
	echo "time extract: $$(( $$(date +%s) - start )) s"

lib: extract
	@start=$$(date +%s); \
	$(PYTHON) -m characterise $(CI_CORNERS:%=--corner %) $(CELLS) || exit 1; \
	echo "time lib: $$(( $$(date +%s) - start )) s"

# The four corners that CI does not run, into build/lib/corners/
corners: extract block
	@start=$$(date +%s); \
	$(PYTHON) -m characterise $(MORE_CORNERS:%=--corner %) $(CELLS) || exit 1; \
	echo "time corners lib: $$(( $$(date +%s) - start )) s"
	@mkdir -p build/corners
	@$(PYTHON) characterise/datasheet.py corners $(CI_CORNERS:%=lib/evt_hv_%.lib) \
		$(MORE_CORNERS:%=build/lib/corners/evt_hv_%.lib) >build/corners/table.md
	@start=$$(date +%s); \
	signoff run signoff/evertemp-corners.toml; status=$$?; \
	echo "time corners signoff: $$(( $$(date +%s) - start )) s"; exit $$status

# Our adders and buffer beside the kit's cells at the kit's 1.2 V typical corner
KIT_CELLS := sg13g2_xor2_1 sg13g2_and2_1 sg13g2_a21o_1 sg13g2_inv_1 sg13g2_buf_1

compare: extract
	@start=$$(date +%s); \
	signoff extract signoff/evertemp.toml --out build/compare/signoff --to build/compare/extracted \
		$(KIT_CELLS) >/dev/null || exit 1; \
	$(PYTHON) -m benches.compare || exit 1; \
	echo "time compare: $$(( $$(date +%s) - start )) s"

# Datasheet from the committed Liberty and LEF, plots into build/datasheet/
datasheet:
	@$(PYTHON) characterise/datasheet.py sheet

# Specify blocks from the committed typical Liberty
verilog:
	@$(PYTHON) characterise/specify.py verilog/*.v

# Refresh the committed views from a build
lef: cells
	cp build/lef/evt_hv_site.lef $(CELLS:%=build/lef/%.lef) lef/

views: lef lib
	cp $(CI_CORNERS:%=build/lib/evt_hv_%.lib) lib/
	$(MAKE) verilog
	cp build/verilog/*.v verilog/

# Routed block from the committed views and the cells' GDS
BLOCK_VIEWS := lef/evt_hv_site.lef $(CELLS:%=lef/%.lef) lib/evt_hv_tt_3p30V_27C.lib

# Empty settings give ripple4 in build/block, whatever design the caller's environment names
RIPPLE4 := DESIGN_NAME= VERILOG_FILES= CORE_ROWS= CORE_SITES= INSERT_TIE_CELLS= BUFFER_PORTS= RESULTS_DIR=

block: build/block/ripple4.gds build/block/ripple4.spice

build/block/ripple4.def: block/flow.tcl block/ripple4.v synth/row.tcl $(BLOCK_VIEWS)
	@mkdir -p build/log build/block
	@start=$$(date +%s); \
	$(RIPPLE4) openroad -no_init -exit block/flow.tcl </dev/null >build/log/block.log 2>&1 \
		|| { tail -n 20 build/log/block.log; exit 1; }; \
	grep 'DRT-0199' build/log/block.log | tail -n 1; \
	echo "time block flow: $$(( $$(date +%s) - start )) s"

build/block/ripple4.gds: build/block/ripple4.def block/stream.py $(GDS)
	@$(KLAYOUT_PYTHON) block/stream.py

build/block/ripple4.spice: build/block/ripple4.gds block/extract.tcl
	@$(RIPPLE4) $(MAGIC) block/extract.tcl </dev/null >build/log/block_extract.log 2>&1 \
		|| { tail -n 5 build/log/block_extract.log; exit 1; }
	@grep '^extract ripple4:' build/log/block_extract.log

# All 512 vectors in Icarus and in ngspice at both CI corners, and the energy against OpenSTA
exhaustive: block
	@start=$$(date +%s); \
	$(PYTHON) -m block.exhaustive || exit 1; \
	echo "time exhaustive: $$(( $$(date +%s) - start )) s"

# The path test times the extracted block
test: build/block/ripple4.spice
	@start=$$(date +%s); status=0; \
	tclsh tests/all.tcl || status=1; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests || status=1; \
	echo "time test: $$(( $$(date +%s) - start )) s"; exit $$status

# Tables 1 and 2 of the mirror-adder approximation study against our models
study:
	@$(PYTHON) study/tables.py

signoff: cells lib verilog block
	@start=$$(date +%s); \
	signoff run signoff/evertemp.toml; status=$$?; \
	echo "time signoff: $$(( $$(date +%s) - start )) s"; exit $$status

check: cells lib verilog block exhaustive compare test study signoff

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
