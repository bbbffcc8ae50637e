# Unit cells

The switch block is tiled from five kinds of cell, each drawn with Magic's own layers by the Tcl scripts in this folder. Every cell carries an abutment box (`FIXED_BBOX`, written to GDS as a rectangle on 235/4), and the tiler places cells as SREFs with their boxes touching. Every cell is sized so that such a placement needs no added shapes. The spacings below were found while the cells were drawn, by placing them side by side and moving each spacing 5 nm closer until Magic `drc(full)` or the kit's KLayout deck failed. The tiled block itself is judged by `signoff`.

## Cells

| cell | contents | size (x by y), um |
| --- | --- | --- |
| `nfet_w<W>_l<L>` | one finger, no well layer | 1.88 by 1.62 |
| `pfet_w<W>_l<L>` | one finger, n-well 0.18 beyond the box on every side | 1.88 by 1.62 |
| `ptap_strip` | p-tap, li and met1 rail "B", edge to edge | 1.88 by 0.315 |
| `ntap_strip` | n-tap, li and met1 rail "B", n-well as for the pfet | 1.88 by 0.315 |
| `dnw_frame` | isolated p-well frame with a pfet bay and an nfet bay | 9.95 by 5.37 for 2 + 2 fingers |

Sizes are for W = 1.0 um and L = 0.15 um. The pitch is the diffusion length (2 x 0.55 + L) plus 0.63 um, so it grows with L, and the height grows with W. Names carry W and L in um with the point written as `p`.

## Fingers

The diffusion is W tall and 0.55 + L + 0.55 long, and the gate crosses it vertically. Source, gate and drain each end in a 0.26 um met1 strip that runs to the top edge of the box, with its label near that edge.

| column | x, um | contacts |
| --- | --- | --- |
| S | 0.46 | 3 licon, 3 mcon |
| G | 0.94 | poly licon and mcon above the diffusion |
| D | 1.42 | 3 licon, 3 mcon |

The pitch is set by the implants, not by the diffusion. Magic grows nsdm and psdm 0.125 um around the diffusion in each cell and has no layer to draw them alone, so the implants of two abutted fingers must keep the 0.38 um of nsdm.1 and psdm.1. A pitch 5 nm smaller fails the KLayout deck.

Both finger types have the same height. The gate contact sits 0.235 um above the diffusion, the pfet's licon.9 spacing, so the nfet carries the same 0.045 um to keep one row height.

## Terminal resistance

With wire resistance extracted, each source or drain terminal of a finger adds a resistance in series with the channel, which the gm/ID tables do not contain. borlet adds its estimate twice to every finger's channel resistance (design input `terminal_ohm_nfet` and `terminal_ohm_pfet`). The estimate for W = 1.0 um and L = 0.15 um is built from the resistances in the kit's Magic extraction rules.

| part | nfet, ohm | pfet, ohm |
| --- | --- | --- |
| 3 licon at 185 ohm (ndc) or 585 ohm (pdc) each | 61.7 | 195.0 |
| 0.32 um of diffusion between the gate edge and the contacts, 1 um wide, at 120 or 197 ohm per square | 38.4 | 63.0 |
| 3 mcon at 9.3 ohm each | 3.1 | 3.1 |
| via1 at 4.5 ohm | 4.5 | 4.5 |
| met1 column and stub, met2 track | 6 | 6 |
| total | 114 | 272 |

On the extracted switch block, the nfet terminals came out at 120 to 127 ohm each (signoff's pex netlist of `switches`). The estimate holds for the drawn finger only, so it must be worked out again when the finger width or its contacts change.

## Tap strips

A strip segment is one finger pitch wide, and its tap, li and rail reach both edges, so a row of segments forms one tap, one li line and one rail. The finger above keeps 0.27 um between its diffusion and the tap (diff/tap.3), which sets the strip height. The ntap strip's n-well rises 0.345 um above its box to meet the 0.84 um well width on its own, and lies inside the pfet's well when a finger sits on it.

## Frame

The frame origin is the lower-left corner of the pfet bay. Both bays are one finger height tall.

| item | value, um |
| --- | --- |
| nfet bay origin | frame_pfets x pitch + 0.44, 0 |
| bay gap | 0.44, from psdm.1 between the pfet bay and the p-tap ring |
| p-tap ring and n-tap ring band | 0.17 (tap and li) |
| n-well ring beside the isolated p-well | 1.43 (0.40 outside and 1.03 inside the deep n-well) |
| box left of the pfet bay | 0.305 |
| box below and above the bays | 1.845 and 1.905 |

The nfet bay sits in an isolated p-well over the deep n-well, inside a p-tap ring. The n-well ring covers the pfet bay and runs around both bays, with an n-tap ring 0.18 um inside the box edge. The only met1 is a pad with an mcon on each ring, "PW" at the top-left corner of the p-tap ring and "NW" at the top-right corner of the n-tap ring. Each pad is 0.32 um square, so a via1 fits with 0.085 um of enclosure. Stubs from the bay fingers cross the top sides of both rings, which carry tap, licon and li only.

The bay gap does not depend on W or L, because the finger keeps its diffusion 0.315 um from its box edge at every size.

## Keep-outs

Distances are between abutment boxes in x, for cells beside the frame or beside each other at any height.

| from | to | distance, um | rule |
| --- | --- | --- | --- |
| frame | n-well at VDD | 4.10 | nwell.7, deep n-well to n-well 4.5 |
| frame | pfet finger or ntap strip at VDD | 4.28 | nwell.7 with the 0.18 well margin |
| frame | nfet finger in the substrate | 0.135 | nsdm.1 |
| frame | ptap strip | 0.13 | diff/tap.11 |
| VDD section | substrate section | 0.315 | nsdm.1 and psdm.1 |

Magic alone checks nwell.7 and diff/tap.11, and the KLayout deck alone checks the implant spacings.

## Running

```
layout/cells/draw.sh build/cells layout/cells/params.example.tcl
```

`draw.sh` runs Magic on `draw.tcl`, which reads the parameter file named by `BORLET_CELL_PARAMS` (borlet writes it as build/cells/params.tcl), writes one GDS per cell and `cells.toml` with the figures and keep-outs above, and exits non-zero on a missing parameter. The tiler reads the bay origins and the section spacings from `cells.toml`. Strips and the frame for any further length in `finger_lengths` get a `_l<L>` suffix, and the frame is built for the first length.

Magic draws into a new folder beside the output folder, on the same file system, named after the process id (for example build/cells.draw.4711). The old GDS files, `cells.toml` and `draw.log` are replaced only after Magic exits cleanly and has written `cells.toml`. The old `cells.toml` is removed first and the new one is moved in last. An interrupted move then leaves no `cells.toml`, and the tiler stops rather than read a mix of old and new cells. A failed draw prints its log on stderr, removes the new folder and leaves the output folder as it was. The parameter file and `.done` stay in place whether the draw succeeds or fails. `draw.sh` also stops before Magic runs when the kit's magicrc is missing under `$PDK_ROOT`, because Magic would fall back to a default technology and still exit cleanly.
