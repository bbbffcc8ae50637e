# Comparator

The comparator is a preamplifier with an NMOS input pair and PMOS diode loads, a StrongARM latch with a PMOS input pair, a matched inverter on each latch output, and an SR latch of NAND gates that holds CMP. It evaluates while CLK is high and resets while CLK is low. borlet sizes it from the gm/ID tables and the Pelgrom fit of the mismatch run (`borlet size`) and writes it as build/netlist/comparator.spice, which is committed under views/netlist/.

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
| buffer_p, buffer_n | buffer_op_*, buffer_on_* | matched inverters from OP to OPB and from ON to ONB |
| logic_p, logic_n | set_*, hold_* | NAND latch, set by OPB and reset by ONB |

A PMOS latch input pair is used because the preamplifier's output sits one PMOS gate-source voltage below VDD, as low as 0.3 V at ss_cold, where an NMOS pair would barely conduct. The latch resets X as well as OP and ON, so nothing of the last decision is left inside it.

OP and ON drive only the two inverters, which are reset to the same state with them, and only the inverters drive the SR latch. An earlier version fed OP and ON straight into a NOR latch. The NOR input devices on ON and OP had their drains on CMP and QB, which hold the last decision, and their gate capacitance depends on the drain voltage (0.392 fF against 0.387 fF at ff_hot). After a high decision ON then carried less load than OP, so the latch leaned toward the opposite decision, and with a preamplifier gain of about 2.3 that imbalance came back to the input little reduced. It gave 0.145 to 0.183 mV of hysteresis at ff_hot over 40 samples against the 0.070 mV row. With the NOR inputs fed through ideal unity buffers in a scratch copy of the bench the hysteresis fell to 0.011 mV at ff_hot. The inverters do the same with devices of the kit, and the NAND latch keeps CMP high for OP high. A unit test fails if any device whose gate is OP or ON has a terminal on the SR latch, or if the devices on ON do not mirror those on OP.

## Requirements

- Offset. The sigma of the input offset must stay within 5 mV (row comparator_offset) and agree with its prediction within 0.7 to 1.3 (row comparator_offset_agreement). borlet sizes for a predicted sigma of 5 mV / 1.3 = 3.85 mV, so that a comparator that agrees with its prediction also meets the row.
- Kickback. The error budget gives comparator hysteresis and kickback 0.05 of the smallest T2 step. That step is VR (C1 + C2) / CF on the linear law at the high MIM corner, 0.1 V x 200 fF / (74 x 234.1 fF) = 1.155 mV, so 57.7 uV. The kick lands on the integrator output, estimated at 449 fF: the CF bottom plates (222 fF), wiring (30 fF) and CF in series with the summing node (197 fF). borlet sizes the kick to 57.7 uV / 1.6 = 36.1 uV (design key kick_margin). With 61 units of CF, before the OTA's swing went from 0.35 V to 0.29 V, the step was 1.40 mV, the row 70 uV and the target 43.8 uV, and the comparator sized then meets the tighter target without change (35.9 uV predicted at ss_cold). The margin was 1.25 until the comparator's first crossing run, in which sf at 1.62 V and 125 C kicked up to 76.5 uV, 1.39 times the greatest kick that borlet predicted at the sign-off corners (54.9 uV at ff_hot), while the sign-off corners themselves read at most 1.02 times their prediction. The tables hold no sf process, so the sizing cannot evaluate that point itself, and the margin covers it instead.
- Resolution. An input of 0.1 mV must be resolved within the half period less the gaps, 498 ns, at every corner.
- Operating point. The tail keeps 0.1 V and the input pair 0.1 V above its saturation voltage after the latch's kick has pulled its drain down. The comparator draws at most 10 uA with IBIAS.

## Mismatch characterisation

char/mismatch.sh runs char/mismatch.spice once for each process corner with the kit's mismatch on and seed 1. The deck holds 30 pairs of nfet_01v8 and of pfet_01v8 at each of the tables' 11 lengths and at 1, 2 and 4 fingers of 1 um, 990 pairs of each type. borlet fits, for each type and corner, sigma^2(dVT) W L = a0 + a1/L + a2/L^2 and sigma^2(dbeta) W L = A_beta^2, so A_VT may grow at short channels as the kit's nfet model does. The method and its check against the kit are described in char/README.md.

## Prediction

For every corner borlet solves the preamplifier's operating point from the tables and refers every pair's mismatch to the input:

sigma^2 = sigma_in^2 + (gm_load / gm_in)^2 sigma_load^2 + (sigma_latch / A)^2, with A = gm_in / (gm_load + gds_load + gds_in)

Each pair's sigma is the Pelgrom threshold term and the current-factor term times ID/gm. The latch's term is that of its input pair. Its cross-coupled pairs, tail and reset devices were left out after a scratch Monte Carlo of an earlier latch (24 seeds at tt, not kept) gave them 1.8 mV at the latch input against 8.2 mV for the input pair, which is under 1 % of the variance at the comparator input.

The kick is the charge that the latch pair's gate capacitances take when LT moves between VDD and its reset level (one threshold above the preamplifier output at 1 nA) and X between VSS and VDD, over the capacitance of PN. The input pair's gate-drain capacitance carries a share of it to the integrator output. At tt the reset level reads 1.310 V against 1.380 V at the end of a reset half in a clocked run of the netlist (tests/cases/prediction/comparator_clocked.sp). The model takes the latch pair with no source-bulk voltage, while its body sits at VDD, 0.42 V above its source, and the pair carries 0.51 nA in all there rather than 1 nA. The low level overstates the swing of LT and so the kick, and it stays listed in signoff/pending. The tail voltage, preamplifier output and supply at tt agree with an operating point of the netlist in reset (tests/cases/prediction/comparator_reset.sp) within 3 %. The decision delay is the clock inverter, an integration phase in which X and then X and the output charge to the cross-coupled thresholds, regeneration from the current difference that the input leaves, the output inverter, and the NAND latch. A decision that sets CMP passes one NAND pfet, and one that clears it passes the other NAND's pfet and then two nfets in series, so the prediction takes the slower path.

The inverter adds its gate capacitance to OP and ON at the start of regeneration (buffer_load_ff in the sizing file, 2.52 fF at tt). Its own delay into the NAND inputs (buffer_delay_ps, 9.95 ps at tt) takes its junctions, its gate-drain capacitance twice, since a step at its input lifts the output before the output falls, and the NAND gates, discharged by the nfet's saturation current. tests/comparator.rs drives OP of the committed inverters and NAND latch with a 1 ps edge at tt in ngspice: OP takes 2.67 fF of charge per volt over its swing, 1.06 times the prediction, and OPB falls through half supply 11.35 ps after OP rises through it, 1.14 times the prediction. The test holds both within 25 %.

The integrator OTA drives one input while the other is held at VCM. borlet predicts that input's capacitance (input_ff in the sizing file, 15.62 fF at tt and 16.64 fF at ss_cold) as cgb + cgs (1 - f) + cgd (1 + A/2) of one side of the input pair. The tail node follows the driven gate by f = gm / (2 (gm + gmb)), and the preamplifier output on that side falls by half the gain A. The OTA's load takes the greatest of the three corners.

## Result

The present sizing (tests/cases/sizing/frontend.toml holds a copy) has 117.2 um2 of fingers. The input pair is 3 fingers of 1.5 um, the loads 2 of 4 um, the kick capacitors 4 of 4 um, the tail and its diode 1 of 1 um, and the latch pair 1 of 2 um. Every other device is one finger of 0.15 um, with two for the latch tail. The preamplifier's gain is 2.3 and the comparator draws 3.5 to 3.8 uA with IBIAS.

The simulated figures come from bench comparator_offset in `signoff run signoff/frontend.toml` on the schematic, 40 mismatch samples (seeds 1 to 40) at each corner.

| corner | sigma predicted, mV | sigma simulated, mV | simulated over predicted | kickback predicted, uV | kickback simulated, uV | delay at 1 mV predicted, ns | delay at 1 mV simulated, ns | hysteresis simulated, mV |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 3.771 | 4.802 | 1.273 | 31.8 | 29.1 to 33.6 | 9.8 | 11.4 to 15.7 | 0.000 to 0.031 |
| ss_cold | 3.796 | 4.813 | 1.268 | 39.3 | 30.0 to 37.6 | 13.4 | 14.5 to 19.2 | 0.000 to 0.022 |
| ff_hot | 3.825 | 5.069 | 1.325 | 37.2 | 30.0 to 34.6 | 7.2 | 11.1 to 15.3 | 0.000 to 0.020 |

The hysteresis and kickback rows hold at every corner. The offset row misses at ff_hot by 0.069 mV and its agreement row by 0.025. Sample 37 alone gives 15.8 to 18.2 mV, about four times the sigma. Its latch input pair, input pair, loads and cross-coupled nfets all lean the same way, the nfets by 93 mV. Without it the sigma is 4.11 to 4.28 mV. A run of 200 samples at tt gives 4.34 mV, 1.15 times the prediction. The same 200 seeds on the sizing before the kick margin was raised (3 um tail, two kick capacitor fingers) gave 3.99 mV, 1.05 times its prediction, and its 40 samples gave 3.89 to 4.50 mV. The seeds draw other samples when the netlist changes, so the two sets are not the same chips.

The prediction reads low because it leaves out the latch's cross-coupled pairs. At tt we shifted the gate of one device of each pair by 10 mV in sample 1 and read the offset. The input pair, load and latch pair move it by 0.998, 0.423 and 0.432 of the shift, which are the factors of the model (1, gm_load / gm_in and 1 / A). The cross-coupled nfets move it by 0.038 and the pfets by 0.013. With pair sigmas of 27.9 mV and 22.8 mV from the mismatch tables at 0.15 um, that is about 1.1 mV at the input, which would bring the prediction at tt to 3.93 mV. About 10 % is still unexplained. The reset devices, kick capacitors and output inverters move the offset by less than 0.006 of their shift. The rows stand in signoff/pending with these figures.

On the first sizing with the inverters, the greatest hysteresis (0.048 mV, ss_cold sample 19) fell to 0.015 mV when that sample ran with reltol 1e-6 in place of the bench's 1e-5, so most of what is left is the integration tolerance rather than a memory of the circuit.

The delay prediction reads 1.1 to 2.1 times low, mostly at ff_hot, so it is listed in signoff/pending. It guards only the resolution of 0.1 mV within 498 ns, which the slowest sample meets 24 times over.

A sample of the bench took 5.6 and 6.0 s on one core for the comparator with the NOR latch in an earlier run. On this machine, ss_cold sample 1 of the present sizing took 8.3 to 11.0 s alone in three runs, and the same deck with the NOR latch's netlist 7.6 to 9.1 s, run in turn with it. Both are over the 6 s a sample that the CI budget gives this bench (12 core-minutes for 120 samples), which is listed in signoff/pending.

The prediction at tt is compared in tests/comparator.rs with a hand calculation from the ngspice operating point of the netlist and the fitted coefficients, within 1 %.
