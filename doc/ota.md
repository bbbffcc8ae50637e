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

The DC gain comes from the finite-gain term of the error budget, (N1 + N2) N1 dC / (2 A CF) within 0.15 counts at N1 = 256 and full scale on the inverse law. That term is largest where the integrator output is furthest from VCM, so the gain must hold at both ends of the swing and not only at VCM. The own row ota_swing_gain holds the least gain over the swing to 72.7 dB, the budget gain of the earlier CF of 61 units, and the locked 60 dB row is the floor at VCM.

CF is the count of 10 um units at the low MIM corner that keeps N1 VR dC / CF plus 3 sigma of the comparator threshold within the swing. With a swing of 0.35 V that was 61 units (10.98 pF), but no OTA of this topology held 72.7 dB at the top of the swing at 1.62 V and 125 C (see Crossings below). The swing is now 0.29 V, which takes 74 units (13.32 pF), and the budget gain at that CF is 3,553 V/V (71.0 dB). The sizing asks for 71.0 dB at VCM and 72.7 dB at VCM +- 0.29 V.

The charge that a transfer leaves on CF, which is what a conversion takes, must settle to 1e-4 within the half period less the gaps, 498 ns. The integrator's time constant is (C_out + CF Cs / (CF + Cs)) / (beta gm) with beta = CF / (CF + Cs), where Cs is the summing node with the largest sensor pair, and S3's own RC time constant from the switch sizing is added to it.

The load on OUT is estimated from the layout that will be drawn:

| part | fF | basis |
| --- | --- | --- |
| CF bottom plates | 222 | 74 metal3 plates of 3.0 fF, from the area and fringe capacitance of metal3 over substrate in the kit's Magic extraction rules |
| comparator input | 16.6 | borlet's prediction for the sized comparator, the greatest of the three corners |
| wiring | 30 | estimate |

The comparator's input is predicted as cgb + cgs (1 - f) + cgd (1 + A/2) of its input pair, where the tail node follows the driven gate by f = gm / (2 (gm + gmb)) and the preamplifier output on that side falls by half the preamplifier gain A. At tt it predicts 15.62 fF, and tests/cases/prediction/comparator_input.sp, an ac run of the sized comparator at 1 MHz with the clock low, measures 16.10 fF (0.97; tests/prediction.rs holds the two within 0.8 to 1.25). The review that asked for this summed the pair's gate capacitances from the tables to 22.3 fF, a sum that counts the gate to source and drain in full although the tail and the preamplifier output follow the gate in part.

The phase margin must be 60 degrees or more with that load. At ss_cold at least 0.1 V must remain across the tail, and every device of the signal path must keep 0.1 V of drain voltage above its saturation voltage at VCM.

## Sizing

The tables give, for a 1 um finger at each corner's temperature, the current, gm/ID, gds and gate capacitances over L, vsb, vgs and vds. borlet solves the DC operating point of every candidate at each corner from them, with the body voltage of each device on the tables' source-bulk axis. The body effect gmb is taken from the change of current along that axis.

Every candidate is evaluated at the three sign-off corners and at four crossings of the supply and temperature ranges, where the PMOS side has the least headroom at the top of the swing or the NMOS side the least at the bottom:

| crossing | process | VDD, V | temp, C | table set |
| --- | --- | --- | --- | --- |
| ff_1v62_125c | ff | 1.62 | 125 | ff |
| ss_1v62_125c | ss | 1.62 | 125 | ss_125c |
| sf_1v62_125c | sf | 1.62 | 125 | sf_125c |
| fs_1v62_m40c | fs | 1.62 | -40 | fs_m40c |

char/sweep.sh writes the extra table sets beside those of the sign-off corners, and design/frontend.toml lists the crossings under [[ota.crossing]]. At a crossing S3's time constant comes from its sized fingers and that crossing's tables. Every constraint applies at every corner and crossing.

The search picks the length and finger count (and with them gm/ID) of every group:

- The input pair and the tail are taken from the least-area candidates that leave the tail its 0.1 V and reach the transconductance for settling.
- The gain is shared between the upper half (sources and PMOS cascodes) and the lower half (mirror and NMOS cascodes) at five shares from 0.3 to 0.7. Each half is the least-area one that holds its share of the output conductance at VCM and at both ends of the swing, with its poles above a multiple (2, 3, 5 or 8) of the unit-gain frequency.
- Every OTA so found is evaluated whole at every corner and crossing, and the least-area one that meets every constraint is kept.

Candidates of equal area keep the first found, so the same tables always give the same sizes. A request that no candidate meets fails with the constraint, the corner and the best figure found.

## Prediction

borlet writes into build/sizing.toml, per corner ([ota.predicted]) and per crossing ([ota.crossing]), the DC gain at VCM and the least gain at the ends of the swing, the unity-gain frequency and phase margin with the estimated load, the voltage across the tail, the settling time of a transfer and the current from VDD.

The gain is gm_in (R_up || R_down), with R = ro_c + ro_s + (gm_c + gmb_c) ro_c ro_s for each cascode over the conductance below it. The frequency response takes half the signal through the fold node on the output side, and half through the other fold node, the mirror and the output-side cascode node. The mirror's input is a loop through its own cascode node, which gives (1 + s/py) / (1 + s/px + s^2/(px py)) in place of one pole. Node capacitances add the tables' gate capacitances, which already contain the gate overlap of both edges, and a drain junction per finger. An earlier version added the overlap (cgdo of the kit's models) a second time, 0.245 fF for each nfet finger edge.

## Result

The present sizing (tests/cases/sizing/frontend.toml holds a copy) has 340.9 um2 of fingers, against 180 um2 for the sizing at the 0.35 V swing, and draws 9.6 to 10.2 uA from VDD by prediction. The simulated figures are those of bench ota_ac on the schematic with the estimated load of 268.6 fF, in the crossing run recorded in runs/ (the first three rows equal those of `signoff run signoff/frontend.toml`).

| point | gain predicted, dB | gain simulated, dB | least gain over the swing predicted, dB | least gain over the swing simulated, dB | unity gain predicted, MHz | unity gain simulated, MHz | phase margin predicted, deg | phase margin simulated, deg |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 80.18 | 81.43 | 78.74 | 80.21 | 11.57 | 11.76 | 65.5 | 61.0 |
| ss_cold | 80.26 | 80.18 | 78.71 | 78.79 | 12.36 | 12.54 | 67.0 | 60.5 |
| ff_hot | 81.40 | 81.35 | 77.92 | 78.63 | 9.89 | 10.12 | 67.5 | 63.3 |
| ff_1v62_125c | 80.17 | 80.27 | 75.39 | 76.27 | 9.87 | 10.10 | 66.9 | 62.5 |
| ss_1v62_125c | 80.41 | 80.44 | 75.38 | 75.97 | 9.74 | 9.81 | 66.8 | 61.4 |
| sf_1v62_125c | 80.47 | 80.51 | 75.53 | 76.25 | 9.90 | 10.05 | 66.4 | 61.7 |
| fs_1v62_m40c | 80.00 | 79.86 | 78.42 | 78.54 | 12.40 | 12.60 | 67.5 | 61.3 |

The settling of a transfer takes 341 to 420 ns by prediction against 498 ns. At tt a transient of the OTA netlist closed as the integrator with ideal CF and sensor capacitors (tests/cases/prediction/ota_settle.sp, a charge step of one transfer through S3's resistance) settles to 1e-4 in 388 ns against 341 ns predicted (0.88, held within 0.8 to 1.25 in tests/prediction.rs). The charge first lifts OUT by 17.6 mV through CF before the OTA pulls it back, which the model's start at one step leaves out. The other corners were not simulated with this deck, so at ss_cold, predicted at 394 ns, the same shortfall would leave about 450 ns against 498 ns. The settling figures of this note, predicted and simulated, hold for a fixed load on OUT with OUT starting at VCM. With the comparator on OUT and OUT 0.2 V or more below VCM, OUT fails to settle to 1e-4 within 498 ns. The comparator's preamplifier is then steered to one side, and its input draws a slowly decaying charge after each step of OUT, which the OTA can supply only through a shift of its own input. The charge on CF settles in time. The model reads the least gain over the swing within 1.5 dB of the simulation, and below it at every point. At tt it reads the gain at VCM 0.845 times a hand calculation from the gm and gds of the operating point (tests/cases/prediction/ota_op.sp, 12,084 V/V against 10,211 predicted): read at that operating point's own node voltages, the tables give the mirror's gds 34 % high at its 0.22 V drain and the sources' 21 % high, which is where multilinear reading between grid points bends most. The low reading sizes for more gain than is needed, and it stays listed in signoff/pending until the tables are read more closely there. It reads the phase margin 4.2 to 6.5 degrees high, more than the 1.5 to 3.7 degrees of earlier sizings now that the overlap is counted once. The sizing asks for 65 degrees (design/frontend.toml, phase_allowance_deg) and the own row ota_phase_margin holds the simulated margin to 60 degrees, which the least point (ss_cold, 60.5 degrees) meets. A sizing that asks for 66 degrees finds no OTA (65.6 degrees at tt at best), so the margin is listed in signoff/pending. The gds of a device near its saturation knee is the least accurate figure of the tables, whose vds grid steps by 90 mV, so every device of the signal path is kept 0.1 V above its saturation voltage.

The margins of VCM are printed with the sizing. VCM may fall 0.060 V before the tail has less than 0.1 V. S3 and the OTA still settle a transfer with VCM raised to 1.57 V, where the search stops, since S3 is a transmission gate whose pfet takes over as the nfet weakens.

## Crossings

At a swing of 0.35 V the OTA sized at the sign-off corners alone lost its gain at the top of the swing at 1.62 V and 125 C, where the PMOS source and cascode share 0.47 V: 64.23 dB at ff, 62.53 dB at ss and 63.67 dB at sf (crossing run "first run" in runs/). Sized at those crossings as well, the search found no OTA of this topology at that swing. With the phase margin and saturation constraints dropped as well, the best it found at ss, 1.62 V and 125 C alone held 71.0 dB by prediction (scratch runs of the search, not kept). A swing of 0.33 V or 0.31 V found none that met every constraint, while 0.29 V did, so the swing went to 0.29 V and CF to 74 units. That costs 13 units of CF (about 1,300 um2 of MIM), 161 um2 of OTA fingers and no supply current. A swing of 0.295 V (73 units) sizes with 24 front-stage candidates in place of 6 but not with 6. The choice of CF count for least area comes with the CF array.
