# Comparator

The comparator is a preamplifier with an NMOS input pair and PMOS diode loads, a StrongARM latch with a PMOS input pair, and an SR latch of NOR gates that holds CMP. It evaluates while CLK is high and resets while CLK is low. borlet sizes it from the gm/ID tables and the Pelgrom fit of the mismatch run (`borlet size`) and writes it as build/netlist/comparator.spice, which is committed under views/netlist/.

## Circuit

| port | function |
| --- | --- |
| VDD, VSS | supply |
| IBIAS | 2 uA sunk into the cell through the diode of the tail mirror |
| INP, INN | inputs, INP on the integrator output and INN at VCM |
| CLK | evaluate while high, reset while low |
| CMP | high when INP is above INN plus the offset, held through the reset half |

| group | devices | role |
| --- | --- | --- |
| input | in_p, in_n | preamplifier pair, drains on PN and PP |
| load | load_n, load_p | PMOS diodes on PN and PP |
| tail, bias | tail, bias | tail mirrored from the IBIAS diode |
| kick_cap | cap_n, cap_p | pfet gates on PN and PP, which hold the latch's kick |
| latch_input | latch_in_p, latch_in_n | StrongARM input pair, gates on PN and PP, sources on the clocked tail LT |
| latch_tail | latch_tail | clocked PMOS tail, gate on CLKB |
| latch_p, latch_n | latch_p_p, latch_p_n, latch_n_p, latch_n_n | cross-coupled inverters from XP and XN to OP and ON |
| reset | reset_op, reset_on, reset_xp, reset_xn | pull OP, ON, XP and XN to VSS while CLK is low |
| clock_p, clock_n | clock_p, clock_n | inverter from CLK to CLKB |
| logic_p, logic_n | set_*, hold_* | NOR latch, set by OP and reset by ON |

A PMOS latch input pair is used because the preamplifier's output sits one PMOS gate-source voltage below VDD, as low as 0.3 V at ss_cold, where an NMOS pair would barely conduct. The latch resets X as well as OP and ON, so nothing of the last decision is left inside it.

## Requirements

- Offset. The sigma of the input offset must stay within 5 mV (row comparator_offset) and agree with its prediction within 0.7 to 1.3 (row comparator_offset_agreement). borlet sizes for a predicted sigma of 5 mV / 1.3 = 3.85 mV, so that a comparator that agrees with its prediction also meets the row.
- Kickback. The error budget gives comparator hysteresis and kickback 0.05 of the smallest T2 step. That step is VR (C1 + C2) / CF on the linear law at the high MIM corner, 0.1 V x 200 fF / (61 x 234.1 fF) = 1.40 mV, so 70 uV. The kick lands on the integrator output, estimated at 409 fF: the CF bottom plates (183 fF), wiring (30 fF) and CF in series with the summing node (196 fF). borlet sizes the kick to 70 uV / 1.25 = 56 uV (design key kick_margin), since the bench read the kick up to 1.035 times its prediction and mismatch spread it by 6 % sigma at ss_cold in a run of an earlier sizing.
- Resolution. An input of 0.1 mV must be resolved within the half period less the gaps, 498 ns, at every corner.
- Operating point. The tail keeps 0.1 V and the input pair 0.1 V above its saturation voltage after the latch's kick has pulled its drain down. The comparator draws at most 10 uA with IBIAS.

## Mismatch characterisation

char/mismatch.sh runs char/mismatch.spice once for each process corner with the kit's mismatch on and seed 1. The deck holds 30 pairs of nfet_01v8 and of pfet_01v8 at each of the tables' 11 lengths and at 1, 2 and 4 fingers of 1 um, 990 pairs of each type. borlet fits, for each type and corner, sigma^2(dVT) W L = a0 + a1/L + a2/L^2 and sigma^2(dbeta) W L = A_beta^2, so A_VT may grow at short channels as the kit's nfet model does. The method and its check against the kit are described in char/README.md.

## Prediction

For every corner borlet solves the preamplifier's operating point from the tables and refers every pair's mismatch to the input:

sigma^2 = sigma_in^2 + (gm_load / gm_in)^2 sigma_load^2 + (sigma_latch / A)^2, with A = gm_in / (gm_load + gds_load + gds_in)

Each pair's sigma is the Pelgrom threshold term and the current-factor term times ID/gm. The latch's term is that of its input pair. Its cross-coupled pairs, tail and reset devices were left out after a scratch Monte Carlo of an earlier latch (24 seeds at tt, not kept) gave them 1.8 mV at the latch input against 8.2 mV for the input pair, which is under 1 % of the variance at the comparator input.

The kick is the charge that the latch pair's gate capacitances take when LT moves between VDD and its reset level (one threshold above the preamplifier output at 1 nA) and X between VSS and VDD, over the capacitance of PN. The input pair's gate-drain capacitance carries a share of it to the integrator output. The decision delay is the clock inverter, an integration phase in which X and then X and the output charge to the cross-coupled thresholds, regeneration from the current difference that the input leaves, and two NOR stages.

## Result

The present sizing (tests/cases/sizing/frontend.toml holds a copy) has 95.8 um2 of fingers. The input pair is 3 fingers of 1.5 um, the loads 2 of 4 um, the kick capacitors 2 of 4 um, the tail and its diode 1 of 3 um, and the latch pair 1 of 2 um. Every other device is one finger of 0.15 um, with two for the latch tail. The preamplifier's gain is 2.2 to 2.3 and the comparator draws 3.4 to 3.8 uA with IBIAS.

The simulated figures are those of bench comparator_offset in `signoff run signoff/frontend.toml` on the schematic, 40 mismatch samples (seeds 1 to 40) at each corner.

| corner | sigma predicted, mV | sigma simulated, mV | simulated over predicted | kickback predicted, uV | kickback simulated, uV | delay at 1 mV predicted, ns | delay at 1 mV simulated, ns | hysteresis simulated, mV |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.785 | 4.118 | 1.088 | 46.9 | 45.1 to 48.0 | 10.2 | 13.0 to 15.4 | 0.007 to 0.090 |
| ss_cold | 3.844 | 3.898 | 1.014 | 54.0 | 45.1 to 50.4 | 14.5 | 16.5 to 19.7 | 0.000 to 0.109 |
| ff_hot | 3.833 | 4.514 | 1.178 | 54.9 | 44.8 to 48.6 | 7.3 | 12.3 to 14.5 | 0.145 to 0.183 |

The offset and kickback rows hold at every corner. The hysteresis misses its 0.070 mV in 9 samples at tt, 6 at ss_cold and all 40 at ff_hot, and stands in signoff/pending. Every transient of the bench ends long before the next decision (the integrator output's RC is 41 ns and the preamplifier's about 15 ns against a 500 ns half period), so the memory at ff_hot is not yet explained. The bench's trip points move by up to 0.02 mV between reltol 1e-5 and 1e-6.

The delay prediction reads 1.1 to 2.0 times low, mostly at ff_hot, so it is listed in signoff/pending. It guards only the resolution of 0.1 mV within 498 ns, which the slowest sample meets 25 times over. A sample of the bench took 3.7 to 4.7 s on one core in runs of an earlier sizing, and 5.6 and 6.0 s for the present sizing (ss_cold, sample 1, run twice alone from its sign-off folder), at the 6 s that the CI budget allows.

The prediction at tt is compared in tests/comparator.rs with a hand calculation from the ngspice operating point of the netlist and the fitted coefficients, within 1 %.
