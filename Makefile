# evertemp-adders: 3.3 V thick-oxide cells for IHP SG13G2

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

# Cells built so far
CELLS := evt_inv_1 evt_tap evt_fill_1 evt_fill_2 evt_fill_4 evt_ema_1 evt_ama2_1

SYNTH := $(wildcard synth/*.tcl)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all cells lef test signoff caught check pending clean

all: cells

cells: $(GDS)

build/gds/%.gds: cells/%.spice $(SYNTH)
	@mkdir -p build/log
	@start=$$(date +%s); \
	CELL=$* $(MAGIC) synth/synth.tcl </dev/null >build/log/synth_$*.log 2>&1 \
		|| { tail -n 5 build/log/synth_$*.log; exit 1; }; \
	grep '^synth $*:' build/log/synth_$*.log; \
	echo "time synth $*: $$(( $$(date +%s) - start )) s"

# Refresh the committed LEF from a build
lef: cells
	cp build/lef/evt_hv_site.lef $(CELLS:%=build/lef/%.lef) lef/

test:
	@start=$$(date +%s); status=0; \
	tclsh tests/all.tcl || status=1; \
	echo "time test: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: cells
	@start=$$(date +%s); \
	signoff run signoff/evertemp.toml; status=$$?; \
	echo "time signoff: $$(( $$(date +%s) - start )) s"; exit $$status

# Stands in for signoff's fault verdict while unbuilt cells leave drc errors
caught: signoff
	tclsh tests/faults/caught.tcl build/signoff/evertemp/faults/relaxed_spacing/run/report.json \
		build/signoff/evertemp/report.json drc evt_inv_1 Cnt.f

check: cells test signoff caught

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
