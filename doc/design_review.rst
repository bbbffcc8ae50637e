Design review
=============

The front end departs from the published dual-slope scheme in its timing, its offset storage, its wells and its sizing
corners. Each departure answers a failure that the plan review found with the kit's models or with a charge model of
the converter. We keep every such case here with its severity, the change that answers it and the run that must show
it. A case whose run does not exist yet stays open in ``signoff/pending`` until that run passes.

Severity is *fatal* where the converter cannot meet its error limit at all, and *serious* where it fails at some
corners, points or start states. A case that misses no row of the specification has none and needs no covering run.

Cases from the plan review
--------------------------

Rows 9 to 11 were found with the charge model while the plan was written, before the review proper.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Test exists
   * - 1
     - In the paper's sequence, ramp down and T2 after a high CMP move charge in the clock-high half, starting on the
       edge at which the comparator decides. Ramp down then always takes one step too many, T1 starts between -2 and
       -1 steps, and negative results come out 2 counts off. At N1 = 32 on the linear law, kx = -0.20 gave -8 where
       -6 is right, and kx = -0.48 gave a magnitude of 17 where 15 is right.
     - serious
     - Every transfer is placed in the clock-low half. A sign cycle follows T1, in which the CLU reads CMP. The
       predictor models both the comparator's decision edge and the CLU's reading edge.
     - Predictor unit test over 40 start states per point, both sensor laws, N1 = 32 and 256. The XSPICE CLU on the
       schematic front end at N1 = 32, kx = 0, -0.20 and -0.48, with the start state stepped across one step.
     - no, comes with the CLU and the charge model
   * - 2
     - One AZ switch (minimum nfet, 0.42/0.15 um) leaves 80 to 161 uV on a 2 pF COS at tt and ff_hot. The offset
       term grows with N1 + N2, not with N1 alone, so the allowance is 26 uV. At 161 uV the error reaches 0.63 counts at
       full scale, and conversion_error fails at kx = 0.44 in the release sweep.
     - serious
     - A matching COS' and AZ switch sit on the non-inverting input, so the injected charge appears as common mode.
       The budget expression and its allowance are corrected.
     - Bench az_release at every corner on the extracted front end, printing the summing-node offset 10 us after AZ
       falls. Conversion at kx = 0.
     - no, comes with the AZ switches
   * - 3
     - At ff_hot a minimum nfet drain at 0.8 V over a substrate at VSS leaks 7 pA (0.64 pA through its area and 4.5 pA
       through its sidewall, with drawn AD and PD). This drifts 2 pF by 3.5 uV per us, about 2.7 counts at N1 = 256,
       and the diffusions on the summing node add 0.2 to 0.27 counts against an allowance of 0.03. A schematic without
       AD and PD shows only 0.02 pA, and ngspice's default gmin adds 0.8 pA per junction, so both hide the effect.
     - fatal
     - S3, the AZ switches and every diffusion on Q, the summing node or an OTA input are placed in wells tied to VCM
       (nfets in an isolated p-well, pfets in an n-well of their own). Every device carries AD, AS, PD and PS. Every
       bench sets gmin to 1e-15 S or less.
     - Bench az_release, drift over 650 us at ff_hot on the extracted front end. Conversion_full at ff_hot.
     - no, comes with the AZ switches and the front end
   * - 4
     - At ss_cold an S3 nfet with its body at VSS has a threshold, under 0.8 V of source-bulk bias, above its 0.82 V of
       gate drive (76 kOhm at 2/0.35 um), and the S3 pfet is off (1.3 GOhm). The same 2/0.15 um nfet in an isolated
       p-well at VCM gives 7 kOhm.
     - fatal
     - S3 is placed in the isolated p-well of row 3 and is at least 1 um wide. borlet prints the VCM margins against
       S3 conduction and against the input pair's tail once the OTA is sized.
     - Bench switch_ron at every corner, held to borlet's prediction by the row switch_ron_agreement.
     - yes. On the switch block extracted with wire resistance (``parasitics = "rc"``), one 1 um finger of S3
       gives 2.65 kOhm at tt, 20.1 kOhm at ss_cold and 1.64 kOhm at ff_hot, and the simulated-over-predicted
       ratios lie between 1.007 and 1.046, the worst S3 at ss_cold (``signoff run signoff/frontend.toml`` and
       ``signoff sim signoff/frontend.toml switch_ron`` at each corner). The prediction includes the contacts,
       diffusion and wiring of each finger terminal. ``borlet size`` prints the VCM margins with the OTA: VCM may
       fall 0.061 V before the tail has less than 0.1 V (at ss_cold), and S3 with the OTA still settles a transfer
       with VCM raised to 1.57 V, where the search stops, because the S3 pfet takes over as the nfet weakens.
   * - 5
     - CF was counted at the nominal MIM value. 51 units of 10 um give 10.5 pF nominal but 9.18 pF at the low corner,
       where the excursion is 0.397 V against the 0.35 V swing limit, and 0.417 V with a 3 sigma comparator threshold.
     - serious
     - CF is sized at the low MIM corner including the comparator threshold, about 61 units. The gain allowance is
       recomputed at that CF (A of 4,300 or more) and the area budget is 19,000 um2.
     - Unit test of borlet's CF count against the closed-form count. Conversion_full printing the peak of
       abs(VOI - VCM) at ss_cold and ff_hot.
     - no, comes with the CF choice
   * - 6
     - With 2 ns gate edges at ff_hot, S3's two throws leave -1085 and -1113 aC on Q, a net 28 aC per cycle against
       the 5 aC allowance (0.54 counts on the linear law). With 0.2 ns edges the net is 3.5 aC.
     - serious
     - S3's gates are driven with edges of 0.3 ns or less, the two throws are identical, and the allowance is taken on
       the linear law.
     - Bench s3_charge at ff_hot on the extracted switches, printing the net charge per cycle.
     - no, comes with the drivers. A study run of the present cell, whose one inverter makes S3SELB, gives 122 aC
       per cycle at ff (see the second-review case on S3's throws).
   * - 7
     - The planted minimum-width input pair keeps 62 to 68 dB at tt and ff_hot in an OTA sized for 73 dB, so neither
       ota_gain nor full_scale_error fails there (full_scale_error needs a gain below 610). Only ss_cold can catch it,
       where the narrow pair needs 0.83 V or more of gate-source voltage against VCM = 0.8 V. A patch to the design
       input would let borlet size around it.
     - serious
     - The patch is applied to borlet's sized output and has two named fault entries. It is run at schematic level at
       every corner before the entries are written. An escape stays as a listed miss, and the OTA is never weakened to
       catch it.
     - The fault runs against spec:ota_gain and spec:full_scale_error at the three corners.
     - partly. The OTA is sized for 72.7 dB and simulates 78.9 to 80.0 dB on the schematic. The patched copy (one
       0.42 um finger per input device, L kept) keeps 74.2 dB at tt, 71.2 dB at ss_cold and 74.6 dB at ff_hot, so
       it escapes spec:ota_gain at every corner (the fault runs of ``signoff run signoff/frontend.toml``). The
       narrow pair leaves 49 mV across the tail at ss_cold in an operating-point run of the patched netlist, and the
       gain still holds there. The escape is
       listed in ``signoff/pending`` and the OTA is not weakened. A second entry on spec:ota_gain_agreement catches
       it, with simulated over predicted gains of 0.40 to 0.62. The entry on spec:full_scale_error comes with that
       bench.
   * - 8
     - The CI estimate is about 138 core-minutes: 12 full-length conversions of about 390 us at 0.27 s per us take 21,
       the two faults that repeat them 42, and the N1 = 32 sweep about 37. That is 69 minutes on 2 cores before any
       rebuild.
     - serious
     - The real rate is measured in the conversion issue. Cost is cut by capacitance-only extraction where allowed, a
       larger maximum step between clock edges, stopping at the end of T2 and a shorter AZ. A corner or a point is
       never dropped.
     - ``signoff run`` timed under ``taskset -c 0,1`` and recorded in ``runs/``.
     - no, comes with the conversion benches
   * - 9
     - The paper's claim that the OTA offset cancels is wrong. Each transfer passes (C1 + C2) Vos through CF, giving
       (N1 + N2) Vos/VR counts, which is 8 counts for 2 mV at full scale.
     - fatal
     - Offset storage, as in rows 2 and 3.
     - Study run with the storage switched out of a copy, at N1 = 256 and kx = 0, recorded in ``doc/``.
     - no, comes with the AZ switches
   * - 10
     - Because T1 starts below the threshold, a negative result has abs(N2) - N1 abs(kx) in (0, 2).
     - serious
     - The CLU reports a negative count reduced by one.
     - Predictor unit test. Conversion sweep.
     - no, comes with the CLU and the charge model
   * - 11
     - In T2 after a high CMP, the paper's first transfer follows the last one of T1 with S3 still on the summing
       node, so it moves only C1 VR.
     - serious
     - Superseded by the sequence of row 1 and its sign cycle.
     - Predictor unit test.
     - no, comes with the charge model

Two smaller points were taken into the plan without a row:

- The OTA tail keeps only about 0.12 V at ss_cold with VCM = 0.8 V, so borlet prints that margin. The sized OTA
  keeps 0.161 V there by prediction and 0.156 V in the ngspice operating point.
- An AZ hold switch of minimum size settles CF and COS with a time constant of about 8.6 us at ss_cold, so the AZ
  switches are sized for the length of the AZ phase.

Cases from the second plan review
---------------------------------

These cases concern parts that are not built yet. The plan has since been changed for each of them, and each
stands open in ``signoff/pending`` under its own key until its fix is designed in and its run passes.

AZ feedback switch and the lateral npn
   The AZ switch that joins the OTA's inverting input to its output sits in a well tied to VCM. On the inverse law at
   kx = -0.52 and 125 C, T1 drives the output to 0.33 V below VCM, which forward biases the output-side n+ diffusion
   by 0.33 V. Scaling the 7 pA leakage figure gives about 10 nA, and in silicon the output diffusion, the well and the
   input diffusion form a lateral npn that discharges COS. The residual-offset allowance of 26 uV on 2 pF is 52 aC, or
   about 1 pA over the 50 us near the peak. The MOS model contains no such npn, so simulation will not show it, and a
   pfet in the same place does the same on positive swings. The proposed fix splits the switch into two devices in
   series whose middle node is held at VCM while AZ is low. Only the input-side device stays in the common VCM well.
   The plan places the output-side device in an isolated p-well of its own, also tied to VCM, because in ordinary
   wells it would hardly conduct at ss_cold.

   Status: open. The AZ switches are not designed yet, and the split is to be taken into their design.

Mismatch between S3's throws
   The net charge that S3 leaves per cycle is half the difference between the channel charges of its two throws. A
   2 um by 0.15 um nfet has about 2.5 fF of gate capacitance, so the 5 aC allowance equals a 4 mV threshold
   difference, while the kit's mismatch for such a pair is about 9 mV sigma (11 aC). For a 2 sigma chip at N1 = 256,
   kx = 0.40 on the linear law, the term is 358 x 22 aC / 20 fC = 0.39 counts. With about 0.27 counts from the other
   budget terms the total is 0.66, above the 0.60 at which some start states give 104 instead of 102. A 0.42 um wide
   S3 still gives about 15 aC at 3 sigma. The conversion rows and s3_charge run without mismatch, so the two throws
   cancel there and the error stays hidden. The proposed fix budgets q at 3 sigma of throw mismatch, sizes S3 and VR
   for it, and runs s3_charge and conversion_full with mismatch at fixed seeds.

   A study run on the schematic switch block at ff (125 C, 1.98 V) bears the case out (study note "S3 net charge
   with throw mismatch"). With S3SELB driven as the exact complement of S3SEL, 40 fixed-seed
   mismatch samples give a mean of 0.6 aC and a sigma of 19 aC, and 35 of the 40 exceed 5 aC. The kit's threshold
   difference between the throws is 28 mV rms for the nfets, about three times the figure assumed above. The same run
   shows a larger error without mismatch. The cell's single inverter makes S3SELB lag S3SEL by 44 ps, which leaves
   122 aC per cycle at ff and 63 aC at tt, so the S3 drive must come from the timing driver with aligned edges.

   The plan answers the case by swapping S3's two throws, each with its own driver, under the CLU's S3SWAP.

   Status: still open, and listed in ``signoff/pending``. The throw swapping and the bench s3_charge with mismatch
   come with the switch drivers.

One start state per conversion point
   Each conversion row runs one start state per corner and step size, so a total error of 1.5 counts can still pass.
   For example, the start state u = 0.8 gives an error of 1 at kx = +-0.52, where u = 0.3 gives 2. The proposed
   fix derives the continuous conversion error from VOI at the start of T1 and at the end of T2 together with the step
   size, and prints error_counts for the worst start state.

   The plan takes this fix, with the continuous result formed from the signed count before the negative count is
   reduced by one.

   Status: open. The conversion benches are not written yet.

Cases from runs of the landed blocks
------------------------------------

These came from running the landed OTA and comparator at corners and in ways that the project had not used. They
change blocks, not the architecture.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 26 20 8

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covering test or run
     - Test exists
   * - 19
     - The comparator's SR latch remembered the last decision. Its NOR inputs on OP and ON had their drains on CMP and
       QB, and their gate capacitance depends on the drain voltage, so after a high decision ON carried less load
       than OP. The hysteresis was 0.145 to 0.183 mV at ff_hot in every sample against 0.070 mV. With the NOR inputs
       fed through ideal buffers in a scratch copy of the bench it fell to 0.011 mV, and reltol, step and clock period
       moved it by 0.004 mV or less.
     - serious
     - OP and ON drive two matched inverters of minimum size, and only those drive the SR latch, now of NAND gates.
       borlet sizes the inverters with the latch's logic and predicts the load that they put on OP and ON and their
       delay.
     - comparator_hysteresis over 40 samples at tt, ss_cold and ff_hot. The comparator's crossing runs. A unit test
       that no device driven by OP or ON touches the SR latch, and one that holds the inverter's load and delay to an
       ngspice run at tt.
     - yes, on the schematic. The hysteresis is 0 to 0.031 mV at tt, 0 to 0.022 mV at ss_cold and 0 to 0.020 mV
       at ff_hot over 40 samples (``signoff run signoff/frontend.toml``), and at most 0.031 mV at every crossing point
       over 20 samples. Kickback holds. The offset and its agreement row miss at ff_hot on the resized comparator
       (see the crossing case below and ``signoff/pending``). After extraction it comes with the comparator's layout.
   * - 20
     - With the comparator on OUT and OUT 0.2 V or more below VCM, OUT does not settle to 1e-4 within 498 ns. The
       charge on CF does.
     - none
     - The OTA note narrows its settling claim.
     - none
     - no

Cases from the crossing runs
----------------------------

S3 at fs, 1.62 V and -40 C
   ss_cold is not the slowest point for S3. At fs, 1.62 V and -40 C, outside the sign-off corners, both S3 throws
   show 21.42 kOhm on the netlist extracted with wire resistance (21.25 kOhm on the schematic). That is 1.063 times
   the 20.14 kOhm simulated at ss_cold on the same netlist, and 1.112 times borlet's ss_cold prediction of
   19,253 ohm. The kit's fs section slows the nfet_01v8 more than its ss section does (+27 mV of threshold and -5 %
   of mobility, against +15 mV and -2 %), and the nfet carries most of S3's current at VCM near the low supply. The
   faster fs pfet recovers only part of that. With its 474.12 fF load each S3 throw still settles to 1e-4 in 93.5 ns
   of the 498 ns available, so no throw misses at any of the eleven crossing points (record "switch_ron crossing
   runs" in ``runs/``).

   Status: kept as a case. The sizing margin covers it today. Once S3 is resized for throw swapping, the same
   script must be run again at this point, since the sign-off corners do not reach it.

Comparator kick at sf, 1.62 V and 125 C
   The comparator's first crossing run (20 samples a point) kicked the integrator output by up to 76.52 uV at sf,
   1.62 V and 125 C, and 14 of the 20 samples exceeded the 70 uV of the own row comparator_kickback. That is 1.39
   times the greatest kick that borlet predicted at the sign-off corners, which themselves read at most 49.44 uV. In
   runs of that netlist without mismatch, the clock edge lifts the preamplifier output by 28 mV there against 22 mV
   at ss_cold, and the input pair's gate-drain capacitance is 0.119 fF a finger against 0.083 fF, so more of the
   kick reaches INP. The tables hold no sf process, so the sizing cannot evaluate the point.

   The design key kick_margin went from 1.25 to 1.6, so borlet sizes the kick to 43.8 uV at the sign-off corners. It
   chose four kick capacitor fingers of 4 um in place of two, and the comparator grew from 100.8 um2 to 117.2 um2 of
   fingers. In the second crossing run the same point gives at most 57.90 uV, 1.47 times the greatest prediction,
   and every point holds every limit (record "comparator_offset crossing runs" in ``runs/``).

   Status: mended on the schematic. The point is to be run again on the extracted comparator.

OTA gain at the top of the swing at 1.62 V and 125 C
   The OTA sized at the three sign-off corners for a swing of 0.35 V held 73.64 to 77.93 dB of least gain over the
   swing there, but at 1.62 V and 125 C the PMOS source and cascode share 0.47 V below OUT = 1.15 V and the gain at
   the top of the swing fell to 62.53 dB at ss, 63.67 dB at sf and 64.23 dB at ff (first ota_ac crossing run). The
   finite-gain term of the error budget is largest at the ends of the swing, so the new own row ota_swing_gain holds
   the least gain over the swing to 72.7 dB, the budget gain of 61 units of CF.

   borlet now sizes the OTA at four crossings as well (ff, ss and sf at 1.62 V and 125 C, fs at 1.62 V and -40 C),
   from table sets swept at those processes and temperatures. At the 0.35 V swing no OTA of this topology met the
   row there, and 0.33 V and 0.31 V found none either. With the swing at 0.29 V, CF has 74 units (13.32 pF at the low
   MIM corner), the OTA has 340.9 um2 of fingers against 180 um2, and the budget gain at VCM falls to 71.0 dB while
   the row stays at 72.7 dB. The second crossing run holds every row at every point, with 75.97 dB least at ss,
   1.62 V and 125 C. The smaller T2 step of the larger CF tightens the comparator's own rows to 57.7 uV of kick and
   0.0577 mV of hysteresis.

   Status: mended on the schematic. The phase margin holds with 0.50 deg to spare at ss_cold, and the model reads it
   4.2 to 6.5 deg high, which stays listed in ``signoff/pending``.
