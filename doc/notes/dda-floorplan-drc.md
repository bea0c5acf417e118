# Compact DDA floorplan: DRC and the fault build

## Failure
The first DRC of the redrawn DDA (`signoff run signoff/dda.toml --only drc`, layout/dda.py before commit 5c01f24) reported four rules, while LVS already matched:

| Rule | Count | Where |
|---|---|---|
| TGO.a | 3 | ThickGateOx extension over Activ under 0.27 um, at the outer edge of the NMOS ring |
| pSD.b | 49 | pSD space under 0.31 um, between PCells 0.5 um apart in the PMOS rows |
| Cnt.c | 2 | Activ enclosure of Cont under 0.07 um, at the ends of the Xnullsource well tie |
| M1.b | 1 | a 0.03 um Metal1 notch between the zgate via pad and the Xnulltop drain strip |

After those were fixed, one pSD.b remained between the two guard rings, whose implants were 0.2 um apart. Then the planted fault quad_finger_on_fbp did not reach LVS: its build failed, because the script asserted that every matched device's centroid sat on the axis and the faulty inp device's did not.

## Cause
The ThickGateOx box was the cell's bounding box, which ends at the ring's pSD, 0.15 um from its Activ. Each PMOS PCell carries its own pSD 0.18 um beyond its Activ, so a 0.5 um gap between PCells leaves a 0.14 um slot. The tie contacts were counted against the tie's full length with no enclosure at the ends. The zgate via sat 0.03 um beside the strip it was meant to land on. The centroid assertion refused any layout whose matching was broken, a faulty one included.

## Fix
The ThickGateOx box is the bounding box grown by 0.3 um. Each PMOS row gets one pSD box over its whole length, and the gap between the rings is filled with pSD. The contact count keeps 0.07 um of Activ at each end. The zgate via is centred on the Xnulltop drain strip. The script prints the centroids instead of asserting them, and the spacing solver of the split rows keeps its own assertion. DRC then gave no errors, LVS matched, and the fault was caught by LVS.

In the drawing that followed, only the tail row is still split, and Xnullsource moved into the load row's well, so it has no tie of its own. The planted fault now changes the gate of one finger in the quad's single diffusion (design note on the drawn DDA).
