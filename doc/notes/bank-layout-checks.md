# DRC and LVS failures met while drawing the bank

The bank is drawn by `layout/osc_bank.py` from the kit's layers. Each device was first drawn alone in a scratch cell and checked with `signoff run --only drc,lvs` on a one-device schematic, then the block was checked the same way against `circuits/osc_bank.sp` after each floorplan step. These are the failures met on the way, in the order they came, each with its cause and fix. The run of the whole block on commit a2fd8bc passes both DRC decks and matches 73 devices and 10 ports, and so does the sign-off run of 64fc159. The drawn npc is checked against licon.15 by the project's own rule script, since neither deck flags a short enclosure there.

## Devices alone

| Check | Seen | Cause | Fix |
|---|---|---|---|
| li.5 (KLayout and Magic) | li enclosure of the last gate-bar licon | the li strip over the gate bar ended at the last licon's edge | the strip runs 0.1 µm past the last gate |
| licon.9 + psdm.5a (Magic) | gate contact 0.23 µm from the PMOS diffusion | the gate bar's licons sat 0.23 µm above the diffusion, and the rule for a P+ device is 0.235 µm | the bar and its licons moved up 0.02 µm |
| licon.7, li.5 (both decks) | substrate tap block | licons 0.06 µm from the tap's edge, where 0.12 µm is needed in one direction | licons kept 0.12 µm inside the tap |

## Whole block

| Check | Seen | Cause | Fix |
|---|---|---|---|
| capm.11 (Magic), capm.2b (KLayout) | the coupling capacitors against the vdda line of S1 | capm 1.07 µm from an unrelated met3 line, where Magic wants 1.34 µm and KLayout 1.2 µm | S1 and its lines moved 1 µm right |
| psdm.1 (KLayout) | between the two R_B resistors of the upper row | their psdm 0.35 µm apart, against 0.38 µm | S2 placed 1 µm further from S1 |
| LVS | `mode_b` and `mode_on` each split in two | the output line of each driver was drawn from the NMOS drain up to the channel and from the PMOS drain down to its capacitor, with nothing between the two drains | the lower line starts at the NMOS drain |
| rpm.2 (KLayout) | between the two resistors of each divider | their rpm 0.24 µm apart, against 0.84 µm | the far resistor of each divider moved 0.8 µm |
| via.4a, met2.4 (both decks) | the source bus of each one-finger driver | a one-finger source bus is 0.23 µm wide, too narrow for the via and its enclosure | the via pad reaches 0.2 µm past the bus on each side |
| met3.2 (both decks) | the vdda tie of the bank drivers' rail | 0.12 µm from the output line of the last driver | the tie moved 1.5 µm right |
| capm.11 (Magic) | the lower row of gate-rail capacitors | their capm 1.0 µm from the upper row's met3 plate, which was a separate shape although both are vss | the two rows' plates are joined in met3 |
| psdm.1 (KLayout) | between the two vsd divider resistors | their psdm 0.09 µm apart after the rpm fix | the psdm of the two now overlaps, with rpm still 1.04 µm apart |

## While redrawing for the first attempt on the bank's Q

| Check | Seen | Cause | Fix |
|---|---|---|---|
| LVS | R_B of S1 and S2 drawn as res_xhigh_po | the script kept one device cell per name, and the bank bits' new res_xhigh_po segments took the name that R_B's res_high_po cell had | R_B's resistor cell has a name of its own |
| met3.2 (both decks) | a driver's output line 0.15 um from a bank column's drop in the channel | the drivers' lines were placed over their capacitors without regard to the tank's drops, and the wider columns moved those drops | each line that enters the channel from below is moved right until it clears every met3 line already there; main took this fix |

No extraction failure was met. Magic extracts each res_high_po of width 0.35 µm as `sky130_fd_pr__res_high_po_0p35` with the drawn body length, and each MIM with its capm rectangle.

## Against a kit rule outside the sign-off decks

| Check | Seen | Cause | Fix |
|---|---|---|---|
| licon.15 (the kit's rule, not in its KLayout deck) | 12 markers on the gate contacts of the bank's six one-finger devices | the gate bar's npc ended 0.1 µm past the gate, and a lone gate's 0.17 µm licon overhangs its 0.15 µm gate by 0.01 µm on each side, so npc enclosed it by 0.09 µm | the npc box follows the licon span, and `layout/npc_enclosure.drc` runs the rule in the unit tests |
