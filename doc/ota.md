# Integrator OTA

The integrator's OTA is a single-ended folded cascode with an NMOS input pair, PMOS current sources and cascodes, and a wide-swing NMOS cascode mirror. Its bias branches are fed from the IBIAS pin. borlet sizes it from the gm/ID tables (`borlet size`) and writes it as build/netlist/ota.spice, which is committed under views/netlist/.

## Circuit

| port | function |
| --- | --- |
| VDD, VSS | supply |
| IBIAS | 2 uA sunk into the cell, through the diode of the tail mirror |
| INP, INN | inputs; OUT rises with INP |
| OUT | output |

Every device of a group has the group's length and finger count, and every finger is a repeated instance of 1 um width. Bodies are at VSS and VDD.

| group | devices | role |
| --- | --- | --- |
| input | in_p, in_n | input pair, drains on the fold nodes F1 and F2 |
| tail | tail, bias_in, bias_vbp_sink, bias_vbpc_sink | tail current and the NMOS side of the bias, all mirrored from the IBIAS diode |
| source | source_left, source_right, bias_vbp, bias_vbnc_source | PMOS sources at the tail current each, their diode, and the feed of the NMOS cascode bias |
| pcascode | pcascode_left, pcascode_right | PMOS cascodes from F1 to the mirror node X and from F2 to OUT |
| ncascode | ncascode_left, ncascode_right | NMOS cascodes of the mirror |
| mirror | mirror_left, mirror_right | mirror, gates on X |
| pbias | bias_vbpc | diode that sets the PMOS cascode gates |
| nbias | bias_vbnc | diode that sets the NMOS cascode gates |

Each bias branch carries the IBIAS current, and each PMOS source carries the tail current, so each folded branch carries half of it. A cascode gate comes from one long diode in strong inversion, whose gate-source voltage exceeds that of the cascode by the drop that the source or mirror below needs.

## Requirements

The DC gain comes from the finite-gain term of the error budget, (N1 + N2) N1 dC / (2 A CF) within 0.15 counts at N1 = 256 and full scale on the inverse law. CF is the count of 10 um units at the low MIM corner that keeps N1 VR dC / CF plus 3 sigma of the comparator threshold within the 0.35 V swing, 61 units or 10.98 pF, so A must be 4,311 V/V (72.7 dB) or more. The 60 dB row of the specification is the floor below that. Over VCM +- 0.35 V at the output the gain may fall by 3 dB.

A transfer must settle to 1e-4 within the half period less the gaps, 498 ns. The integrator's time constant is (C_out + CF Cs / (CF + Cs)) / (beta gm) with beta = CF / (CF + Cs), where Cs is the summing node with the largest sensor pair, and S3's own RC time constant from the switch sizing is added to it.

The load on OUT is estimated from the layout that will be drawn:

| part | fF | basis |
| --- | --- | --- |
| CF bottom plates | 183 | 61 metal3 plates of 3.0 fF, from the area and fringe capacitance of metal3 over substrate in the kit's Magic extraction rules |
| comparator input | 20 | estimate until the comparator is sized |
| wiring | 30 | estimate |

The phase margin must be 60 degrees or more with that load. At ss_cold at least 0.1 V must remain across the tail, and every device of the signal path must keep 0.1 V of drain voltage above its saturation voltage at VCM.

## Sizing

The tables give, for a 1 um finger at each corner's temperature, the current, gm/ID, gds and gate capacitances over L, vsb, vgs and vds. borlet solves the DC operating point of every candidate at each corner from them, with the body voltage of each device on the tables' source-bulk axis. The body effect gmb is taken from the change of current along that axis.

The search picks the length and finger count (and with them gm/ID) of every group:

- The input pair and the tail are taken from the least-area candidates that leave the tail its 0.1 V and reach the transconductance for settling.
- The gain is shared between the upper half (sources and PMOS cascodes) and the lower half (mirror and NMOS cascodes) at five shares from 0.3 to 0.7. Each half is the least-area one that holds its share of the output conductance at VCM and at both ends of the swing, with its poles above a multiple (2, 3, 5 or 8) of the unit-gain frequency.
- Every OTA so found is evaluated whole at every corner, and the least-area one that meets every constraint is kept.

Candidates of equal area keep the first found, so the same tables always give the same sizes. A request that no candidate meets fails with the constraint, the corner and the best figure found.

## Prediction

borlet writes into build/sizing.toml, per corner, the DC gain at VCM and the least gain at the ends of the swing, the unity-gain frequency and phase margin with the estimated load, the voltage across the tail, the settling time of a transfer and the current from VDD.

The gain is gm_in (R_up || R_down), with R = ro_c + ro_s + (gm_c + gmb_c) ro_c ro_s for each cascode over the conductance below it. The frequency response takes half the signal through the fold node on the output side, and half through the other fold node, the mirror and the output-side cascode node. The mirror's input is a loop through its own cascode node, which gives (1 + s/py) / (1 + s/px + s^2/(px py)) in place of one pole. Node capacitances add the tables' intrinsic gate capacitances, the gate overlap of each finger edge (cgdo of the kit's models) and a drain junction per finger.

## Result

The present sizing (tests/cases/sizing/frontend.toml holds a copy) has 180 um2 of fingers. The simulated figures are those of bench ota_ac in `signoff run signoff/frontend.toml` on the schematic, with the estimated load of 233 fF.

| corner | gain predicted, dB | gain simulated, dB | least gain over the swing, simulated, dB | unity gain predicted, MHz | unity gain simulated, MHz | phase margin predicted, deg | phase margin simulated, deg |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 80.46 | 80.00 | 77.93 | 14.04 | 13.88 | 68.0 | 66.5 |
| ss_cold | 79.14 | 79.86 | 75.31 | 15.16 | 14.99 | 67.3 | 64.6 |
| ff_hot | 78.75 | 78.88 | 73.64 | 11.82 | 11.68 | 70.6 | 69.2 |

Simulated over predicted, the gain lies between 0.949 and 1.087 and the unity-gain frequency between 0.988 and 0.989. The settling of a transfer takes 319 to 374 ns by prediction against 498 ns, and the OTA draws 8.9 to 10.2 uA from VDD.

The small-signal model read the phase margin 1.5 to 3.7 degrees above ac simulations of earlier sizings (scratch runs, not kept), so the sizing asks for 65 degrees (design/frontend.toml, phase_allowance_deg), and the own row ota_phase_margin holds the simulated margin to 60 degrees. The gds of a device near its saturation knee is the least accurate figure of the tables, whose vds grid steps by 90 mV, so every device of the signal path is kept 0.1 V above its saturation voltage.

The margins of VCM are printed with the sizing. VCM may fall 0.061 V before the tail has less than 0.1 V. S3 and the OTA still settle a transfer with VCM raised to 1.57 V, where the search stops, since S3 is a transmission gate whose pfet takes over as the nfet weakens.
