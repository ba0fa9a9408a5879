#!/usr/bin/env bash
# Deliberate test fault: rebuilds evt_inv_1 with a tech file whose thick-oxide
# contact-to-gate spacing (Cnt.f) is 10 nm under the kit's value.
set -euo pipefail

tech=build/relaxed_tech
rm -rf "$tech"
mkdir -p "$tech"
cp -r "$PDK_ROOT/ihp-sg13g2/libs.tech/magic" "$tech/"

rule='spacing (hvndc,hvnsc,hvpdc,hvpsc)/a \*poly,allfets 110 touching_illegal'
drc="$tech/magic/ihp-sg13g2-drc.tech"
if [ "$(grep -c "$rule" "$drc")" != 1 ]; then
    echo "relaxed_tech: the thick-oxide Cnt.f statement was not found once in $drc" >&2
    exit 1
fi
sed -i "s|$rule|spacing (hvndc,hvnsc,hvpdc,hvpsc)/a *poly,allfets 100 touching_illegal|" "$drc"

stamp="$tech/stamp"
touch "$stamp"
sleep 1
CELL=evt_inv_1 magic -dnull -noconsole -rcfile "$tech/magic/ihp-sg13g2.magicrc" synth/synth.tcl </dev/null
for view in build/gds/evt_inv_1.gds build/lef/evt_inv_1.lef; do
    if [ ! "$view" -nt "$stamp" ]; then
        echo "relaxed_tech: $view was not rebuilt" >&2
        exit 1
    fi
done
