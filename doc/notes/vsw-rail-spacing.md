# Switch supply: rails 0.21 um from the next pair's tie

## Failure
M1.e of the kit's layout rules (section 5.16, Metal1) asks for 0.22 um between Metal1 lines when one of them is wider than 0.3 um and they run side by side for more than 1 um. The drawn switch supply had 0.21 um in four places, at (102.91, 37.865), (102.91, 75.745), (50.4, 113.625) and (50.4, 151.505). Sign-off's DRC passed the block.

## Cause
Each pair's upper rail (Metal1, 0.5 um wide, centred 37.51 um above the pair's base) ended 0.21 um below the Metal1 of the next pair's ptap1 strip (0.6 um wide, from 0.09 um above that pair's base). Both lines are wider than 0.3 um. The kit's deck, as sign-off runs it, compares Metal1 with its own wide parts in a shielded separation check. That check reports no space between two lines that are both wide, so it found nothing here.

## Fix
The upper rail sits 37.49 um above its pair's base, 0.23 um from the tie's Metal1. The source and drain strips still reach it, and the via stacks from the MIM bottom plates follow it. The switch supply's signoff configuration passes, with the same wiring capacitance (vsw.wiring_fF 3,088) and the same LVS match.

The command testbench layout_rules (scripts/layout_rules.py, the project row layout_rule_errors) reads M1.e, M1.f and Mn.e, Mn.f on each metal without that check's shielding, on every drawn block. On the layouts of commit 93a511e it reads these 4 errors.
