# signoff's drawn checks of one's own routed block, with the library's row cells as they are built
kind = "cells"
kit = "ihp-sg13g2"
name = "$design"

[vars]
design = "add8c"
results = "build/add8c"

[library]
cells = [
    "evt_inv_1", "evt_buf_1", "evt_tiehi", "evt_tielo",
    "evt_tap", "evt_fill_1", "evt_fill_2", "evt_fill_4",
    "evt_ema_1", "evt_ama2_1", "evt_sma_1", "evt_ama1_1",
]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
lef = ["lef/evt_hv_site.lef", "lef/{cell}.lef"]
tap = "evt_tap"
verilog = "verilog/{cell}.v"

[routed]
odb = "$results/$design.odb"
gds = "$results/$design.gds"
