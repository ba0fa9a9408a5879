# Row template

Every cell sits in one row template, site `evt_hv_site`. The numbers below are fixed once in `synth/row.tcl`, and the synthesiser checks each of them against the rules it depends on before it draws anything, so a tech file with other rule values either gives the same layout or stops with the number and rule named. Rule values are the kit's, read by `synth/rules.tcl`. Positions are measured from the cell's bottom edge.

## Numbers

| Number | Value | Bounded by |
| --- | --- | --- |
| site width | 0.48 µm | a Via1 pad with its Metal1 end caps (0.29 µm) plus M1.b, the Metal2 pitch, and a contact at Cnt.f from a gate; the kit's Metal2 pitch is the same 0.48 µm |
| row height | 4.20 µm (10 tracks) | a multiple of the 0.42 µm Metal1 pitch, at most 6.30 µm; the EMA fits at this height |
| track pitch | 0.42 µm | a contact pad and a Via1 pad plus M1.b |
| rails | Metal1, 0.44 µm, centred on the top and bottom edges | M1.e; the first track inside each rail carries only that rail's net |
| NMOS window | diffusion hangs from 0.99 µm down to at most 0.34 µm (W up to 0.65 µm) | TGO.c below it (TGO.a for the tap's tie); its first contact row sits on track 2 |
| PMOS window | diffusion stands on 2.37 µm, up to 3.86 µm (W up to 1.49 µm) | TGO.c and NW.c1 above it; its first contact row sits on track 6 |
| NWell | one band from 1.68 µm to 0.28 µm past the top edge | NW.d1 to the NMOS window, NW.c1 around the PMOS window |
| pSD | one band from 1.68 µm to the top edge | pSD.j1 to the NMOS gates, pSD.i1 around the PMOS gates |
| ThickGateOx | one band over the whole cell, edge to edge | TGO.a and TGO.c inside it, TGO.f across the row and the tap |
| channel tracks | tracks 3, 4 and 5 (1.26, 1.68 and 2.10 µm) | Cnt.e from both windows; the gates' poly contacts sit here |
| pin tracks | Metal2 tracks at every interior site line, tracks 2 to 8 | Via1 with V1.c1 and M2.c1 end caps |
| tap pitch | `evt_tap` at both ends of every row, then at most 36 µm apart, left edge to left edge | LU.a and LU.b (20 µm from any diffusion to its tie) |
| fingers | at most 4 for one device | row width of a folded device |

NWell is painted as a layer. ThickGateOx and pSD are drawn through Magic's `MASKHINTS_THKOX` and `MASKHINTS_PSD` properties, because Magic otherwise grows these layers around each device in its GDS output. The hints are saved in the .mag as separate coordinates, and a .mag reloaded in Magic writes the same GDS as the synthesiser did (`tests/synth/test_reload.py` compares the two layer by layer for every built cell). The bands run from edge to edge, so cells abut in any order and flip about either axis without notches. Rows are flipped in pairs, so the NWell bands of two rows that share a VDD rail overlap. Fill cells close every gap in a row, so a ThickGateOx space (TGO.e) never arises and the synthesiser has no TGO.e check. signoff's drc and abutment checks judge it.

## Cell layout

A cell is a run of slots on the site pitch. Slot 0 and the last slot line up with the cell's side edges and stay empty, which keeps every diffusion at least 0.33 µm inside the edge. The slots between alternate a gate and a diffusion region. A gate slot holds one straight poly gate with its PMOS above and its NMOS below. A diffusion region holds the source or drain that two neighbouring gates share, with its contacts Cnt.f from the gate. Two gates in series on one diffusion are one slot apart, 0.51 µm, which is more than Gat.b1. Where the next column's net differs from the last in either row, the diffusion breaks and one empty slot is added.

The inverter, for example, is four sites wide: VDD and VSS contacts in slot 1, the gate in slot 2, the output contacts in slot 3.

The column order comes from a depth-first search that tries its candidates in a fixed order and stops after 20,000 steps, keeping the best order found by then. A stopped search is a result like any other, and the synthesis line in the log says which it was, for example `synth evt_ema_1: 32 sites, 1 breaks, placement search stopped at its 20000-step limit, routed in 6 rounds` or `synth evt_buf_1: 8 sites, 0 breaks, placement search complete in 51 steps, routed in 4 rounds`. A router stop after a stopped search names the search's limit as well. The document "Budget" gives the steps of every built cell under Placement search.

A cell must fit between two taps. At the 36 µm pitch, left edge to left edge, that leaves 36 / 0.48 − 4 = 71 sites beside the four-site tap, and a wider placement stops before routing, with its width and breaks named. This also ends early a run that can't succeed, such as a chain of 100 inverters, whose routing would otherwise take over a minute a round for 40 rounds (the document "Budget", under Runs that can't succeed).

The routing grid has a node at every slot and track. Metal1 runs both ways, Metal2 up and down (and across only where Metal1 can't finish), and Via1 joins them. Every Metal1 shape at a node reaches at most 0.145 µm across and 0.13 µm up from it, and wires between nodes are 0.16 µm wide, so two nets on different nodes keep M1.b (the only taller pads, diffusion contacts, never sit one track apart on two nets); Metal2 nodes of two nets are never vertically adjacent, which keeps M2.b between their Via1 end caps.

## The tap

`evt_tap` is four sites wide, the fewest sites that hold a tie contact NW.e1 inside both side edges. Its P+ substrate tie runs from TGO.a (0.27 µm) above the bottom edge, the rule for a diffusion's distance to the ThickGateOx edge, up to the NMOS window's top at 0.99 µm, with contacts on tracks 1 and 2. Its N+ well tie stands on the PMOS window's bottom at 2.37 µm and reaches 3.86 µm, NW.e1 inside the NWell's top. Both ties are strapped to their rails. The pSD band goes round the well tie, pSD.d1 clear of it, so the band stays continuous along the row. A pSD rectangle covers the substrate tie with pSD.c1 to spare.

The tap pitch is a template number too. Between two taps 36 µm apart the farthest diffusion lies (36 − 1.92 + 2 × 0.62) / 2 = 17.66 µm from a tie, inside the 20 µm of LU.a and LU.b. `block/flow.tcl` reads the pitch, the site, the track pitch and the rail width from `synth/row.tcl`, so the block is built on the numbers that were checked.

## Checks against the rules

Every rule in the source table of `synth/rules.tcl` is compared with the geometry it shapes, and a stop names the rules of the check that failed. The template's checks run in `row::load` before any cell is drawn. The drawing checks each diffusion region's full-height part (Gat.d, Act.a), the tap's pSD openings and implant area (pSD.a, pSD.b, pSD.k), and the area of every Metal1, Metal2 and diffusion piece after the cell is painted (M1.d, M2.d, Act.d). For example, two Via1 one track apart on Metal2 make a piece of 0.21 × (0.42 + 2 × 0.145) = 0.149 µm², just over M2.d's 0.144 µm², and the drawing stops if such a piece ever falls under the rule.

`tests/synth/checks.test` draws every built cell without Magic and fails if a rule of the table is not compared (`checks-every-source-rule-compared`). `tests/synth/row.test` and `checks.test` hold a case at and just past each check. Three checks have no such case, because with the kit's rules another check on the same numbers always stops first: the track pitch against a contact pad and a Via1 pad with M1.b (V1.b stops first), M1.e on the PMOS window's first contact track (the NMOS window's stops first), and a tie without a contact track in `draw::ties` (the windows' own checks stop first).

## Site LEF

`synth/row.tcl` writes `build/lef/evt_hv_site.lef` (CLASS CORE, SYMMETRY Y, 0.48 by 4.20 µm) on every run. The committed copy is `lef/evt_hv_site.lef`, and signoff's rebuilt check compares the two.
