# evertemp-adders: 3.3 V thick-oxide cells for IHP SG13G2

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# Cells built so far
CELLS := evt_inv_1 evt_tap evt_fill_1 evt_fill_2 evt_fill_4 evt_ema_1 evt_ama2_1

SYNTH := $(wildcard synth/*.tcl)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all cells extract lib verilog lef views test study signoff caught check pending clean

PYTHON ?= python3
CI_CORNERS := tt_3p30V_27C ss_3p00V_125C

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

test:
	@start=$$(date +%s); status=0; \
	tclsh tests/all.tcl || status=1; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests || status=1; \
	echo "time test: $$(( $$(date +%s) - start )) s"; exit $$status

# Tables 1 and 2 of the mirror-adder approximation study against our models
study:
	@$(PYTHON) study/tables.py

signoff: cells lib verilog
	@start=$$(date +%s); \
	signoff run signoff/evertemp.toml; status=$$?; \
	echo "time signoff: $$(( $$(date +%s) - start )) s"; exit $$status

# Stands in for signoff's fault verdict while unbuilt cells leave drc errors
caught: signoff
	tclsh tests/faults/caught.tcl build/signoff/evertemp/faults/relaxed_spacing/run/report.json \
		build/signoff/evertemp/report.json drc evt_inv_1 Cnt.f

check: cells lib verilog test study signoff caught

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
