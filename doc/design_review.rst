.. ==============================================================================
.. design_review.rst  Review findings of the filter plan and their cover
.. ==============================================================================

=============
Design review
=============

1. Findings
===========

The plan of the filter was reviewed before any circuit existed, by readers who had only the
requirements, the limits and the plan. A second review of the plan followed later, and a third
review read the first whole circuit, its benches and run logs (R10 to R18). A fourth read the
logs of the first signed-off design's clean-clone run (R19 to R25). Each finding below was
worked as a concrete case. The table gives the failing case, its severity, the fix taken
in the design and the test or run that covers it. A cover marked "not covered yet" has no bench or
run in the project today.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The loop reads the replica's DC current, so every replica offset is an input offset over
       the drive step. At ss_cold with a 10 µm² triode pair the cutoff error reaches 5.3% at 3σ.
     - serious
     - Replica driven at vcm ± ΔV/2 with ΔV ≈ 0.5 V, triode devices of 40 µm², mirrored side
       currents with long wide devices, wide source bus planned for the drawn array.
     - Rows cutoff_mismatch and cutoff_3sigma (6 seeds at each corner) and
       cutoff_mismatch_low_cap (6 seeds at ss_cold with −20% C). The hand budget of the replica
       offset is in the design notes (booster offset and DC gain).
   * - R2
     - At supply-up the hold pair starts at 0 V, the error has the wrong sign and vtune runs to
       the rail.
     - serious
     - The pre phase shorts C_I and holds vtune at vtune0 while four shares bring the hold pair
       to its level (R24). vprog is clamped at 0.57 V.
     - Rows vtune_settling and vprog_peak in the top bench at every corner. `make presets` (rst_n
       released with the supply ramp, at 20 µs and at 60 µs, tt) and `make clamp` (vtune started
       at the rail at every corner), recorded in the design notes (late reset release, vprog
       clamp from the rail).
   * - R3
     - Each unit inverts the common mode, so the Gm3 and Gm4 loop is positive for it. A one-node
       CMFB bench reads a good margin while the ladder has a right-half-plane pole.
     - serious
     - A CMFB at every node, scaled with the units that it drives. The cmfb bench opens each
       CMFB loop in the whole ladder with a Tian probe. Node 2's open loop holds the positive
       inner loop, and its margin is read with a Nyquist count (one open-loop right-half-plane
       pole). g_cm itself is not printed yet.
     - Row cmfb_stability (cmfb bench, every corner). The 50 mV common-mode input step is in
       the cmfb bench (cm_settle_us, printed, no row).
   * - R4
     - vprog = vtune − V_GS, so a vtune error is about seven times larger in fc. A loop that just
       meets 1% at 100 µs is 1.9% off in fc at the hold.
     - serious
     - The ac bench holds vtune at 39.75 µs, once the loop has settled, and prints the drift of
       vtune over the 10 µs before the hold. A run that moved by more than 0.1% runs on by 10 µs,
       and one that still moves after three such steps prints no figure.
     - Rows cutoff, cutoff_mismatch and cutoff_cap_spread, with the printed drift of every ac
       run.
   * - R5
     - Whole-IP transients with the logic as transistors take far longer than the CPU budget.
     - serious
     - The ac and top benches run the synthesised gate netlist as XSPICE models, every analog
       block as transistors. The phases bench runs the kit cells as transistors. See also R18.
     - The README's minutes of each bench at tt and the CI log's time.
   * - R6
     - The level shifter's rise and fall delays differ by several ns at ss_cold, and T1 moves
       with them.
     - serious
     - Both ph1 edges are rising outputs of twin shifters into a NOR latch at vdda.
     - Row ph1_window of the project (phases bench with the kit cells as transistors, every
       corner) and t1_ns of the top bench.
   * - R7
     - A PMOS booster pair at vprog saturates only while V_GS3 is at most the magnitude of V_TP.
     - minor
     - The booster's PMOS wells sit on vdda, so body effect raises the magnitude of V_TP.
     - Row gm_headroom of the project: the gm bench prints every booster and cascode margin over
       vprog 0.11 V to 0.40 V and 0.42 V of swing, at every corner.
   * - R8
     - Node 2 at ±0.42 V with vprog at 0.40 V needs about 66 µA a side, more than budgeted.
     - minor
     - Units budgeted at 1.20 mA.
     - Row supply_current.
   * - R9
     - The noise budget left out the boosters, whose noise reaches I_D with a gain of 3 to 4.
     - minor
     - Boosters given their own line in the budget.
     - Row noise. The list of contributions from .noise on the present design is in the design
       notes (noise contributions), from a hand run of the ac deck at tt.
   * - R10
     - The ac bench's .ac and .noise run on an unpowered filter, because its supplies and reset
       are PWL sources with no dc value. With dc values the whole-IP operating point does not
       converge.
     - serious
     - Every supply and the reset have a dc value. For the held point the logic's outputs are
       low, ph1_end, ph2 and ph3 are pulled high so that the ph1 latch and the switched
       capacitors have a defined state, and vtune is set so that vprog is its average over the
       last tuning cycle of the tuning transient. The bench prints vprog and vcm against that
       point and the node common modes and differential voltages against vcm, and prints no
       figure when they differ or vtune still moves (design notes, held operating point, held
       operating point at ff_hot, hold time, tuning transient of the ac bench).
     - Rows cutoff, cutoff_mismatch, cutoff_cap_spread, gain, attenuation and noise at all three
       corners, with the printed comparison in every ac run.
   * - R11
     - The logic-domain and level-shifter nets carry no wire load, and the runs stop at them
       (ff_hot top run at 6.5 µs).
     - serious
     - Estimated wire loads by fan-out on every internal net of every block and on the nets
       between blocks, the generated gate netlist included. iref ramps with vdda, the XSPICE
       output bridges have 1 ns edges and the ac steps are held to 10 ns.
     - Rows function, thd and vtune_settling (top bench, every corner). The stops of the ac and
       top decks at power-up and at ph1_start edges went with a reltol of 3e-4 over the first
       25 µs (design notes, step control). A later top run stopped at a ph3 edge, and the top
       bench now runs at reltol 1e-4 (design notes, top bench stop at the ph3 edge).
   * - R12
     - Booster offsets of about 4 mV set the replica's current and every unit's G, so the cutoff
       and the gain move by several percent a sigma. Ib2 is one device.
     - serious
     - Booster pair 40u/4u and mirror 4u/8u (about 0.58 mV σ), Ib2 of four fingers, Gm1 widened
       by 7% with its main sources, which centres the gain near 10 dB. The pair is now 160u/2u
       and the mirror 6u/12u (R19), and the hand budget gives 0.47 mV σ a booster and 3.36 mV
       for the replica against the plan's 2.9 mV (design notes, booster offset and DC gain).
     - Rows cutoff_mismatch and gain at every corner, six seeds each. The hand budget is in the
       design notes.
   * - R13
     - The vprog clamp sinks 13 µA at full steer while ota_fc can source 30 µA, so a vtune at the
       rail is never pulled back.
     - serious
     - Clamp mirror of 16 fingers (53 µA), threshold raised to 0.57 V to keep ota_gain at
       ff_hot with +20% C.
     - `make clamp`, vtune started at the rail at tt, ss_cold and ff_hot, recorded in the design
       notes.
   * - R14
     - The gm bench holds vcm at 1.5 V, while the bias block's vcm is about 1.23 V at ff_hot, where
       the triode margin with node 2's swing is −0.06 V to +0.04 V.
     - serious
     - The gm bench takes vcm from the bias block and sweeps the vprog span that its corner
       commands. vcm raised by 73 mV (xrsh 330 µm).
     - Rows gm_triode and gm_headroom of the project at every corner. `make crossings` at all
       six crossings (commit f485f3c): gm_triode at least 237.6 mV and gm_headroom at least
       141.4 mV, both at ff_hot_low (gm bench, 3.0 V, 125 °C, schematic), and every other row
       met (design notes, crossing corners).
   * - R15
     - The gm and cmfb benches hold vprog at 0.20 V at every corner instead of the corner's tuned
       value.
     - serious
     - The gm, cmfb and ota benches find their tuned vprog from the master's currents and one
       unit capacitor, at the corner's own cap_carea and at ±20%, and report the worst.
     - Rows cmfb_stability, gm_loop_stability, ota_gain and ota_stability at every corner.
   * - R16
     - The top bench takes vtune's final value at 120 µs, 20 µs after the time that it judges.
     - minor
     - None in the bench. A 400 µs run (`make settle`) compares the value at 120 µs with the
       final one.
     - `make settle` at every corner: 0.0005% (tt, schematic) and 0.029% (ss_cold) and 0.0056%
       (ff_hot, extracted array) at 120 µs (design notes, vtune's final value).
   * - R17
     - The vcm reference filter is about 0.5 MΩ, not the 1 MΩ of its comment, so its pole is near
       530 kHz.
     - minor
     - xrvf lengthened to 340 µm (1 MΩ, pole near 265 kHz).
     - vprog_ripple_mv of the top bench, printed at every corner.
   * - R18
     - A whole sign-off took 67 minutes on 8 cores, the top run at ss_cold alone about 40 minutes.
     - serious
     - The ac and top benches restore ngspice's trtol of 7, which XSPICE devices lower to 1, run
       at reltol 1e-3 after their first 25 µs, and shunt every node with 1 TΩ, which removes a
       tenfold fill-in of the solver at ss_cold (design notes, run time of the whole-IP benches,
       step control). An earlier ac hold was tried and
       dropped (design notes, hold time). The cmfb bench goes to the transient operating point
       at once.
     - The README's minutes of each bench and the CI log's time.
   * - R19
     - The boosters give 84% of the noise power, and their noise reaches I_D with the gain
       (V_ov − vprog)/vprog. At ss_cold with −20% C the tuned vprog falls to 0.122 V and the
       noise read 167.1 µV against the specification's 150 µV, while the noise row is judged at
       nominal C only.
     - serious
     - Booster pair 160u/2u in 16 fingers, near weak inversion at 5 µA for twice the gm, mirror
       6u/12u against flicker, compensation 0.5 pF for the same loop crossover near 10 MHz
       (design notes, booster offset and DC gain, noise contributions).
     - Row noise_cap_spread of the project (ac bench, both capacitor points, every corner):
       at most 87.9 µV, at ss_cold with −20% C (clean-clone run at commit 544c36e, extracted array).
   * - R20
     - Booster offsets reach the cutoff divided by vprog. At ss_cold six seeds gave a mean + 3σ
       near 532 kHz, and seed 3's shift grew as vprog fell, so −20% C was expected near the
       530 kHz limit.
     - serious
     - The booster change of R19 cuts the booster offset (design notes, booster offset and DC
       gain). Replica chopping stays the fallback and is not built.
     - Rows cutoff_3sigma (mean ± 3σ of the six seeds at every corner) and
       cutoff_mismatch_low_cap (six seeds at ss_cold with −20% C): 494.0 to 521.8 kHz at
       ss_cold as mean ± 3σ, and 497.2 to 513.0 kHz over the six seeds with −20% C (clean-clone
       run at commit 544c36e). The stretch row cutoff_tight_mismatch misses there, 515.6 kHz at
       sample 5 (design notes, tuning transient of the ac bench, linearity of the unit).
   * - R21
     - IM3 is set by node 2's peaking together with the unit's cubic term.
     - serious
     - Node 2 scaled down by two (Gm4 and Gm5 two units each, C2 doubled), 0.45 kΩ of rppd above
       every triode drain, and vcm raised at hot, from a distortion budget by unit (design notes,
       distortion budget, node scaling, linearity of the unit).
     - Project rows im3_transistors (whole IP on transistors with the tuning held, tt,
       −62.2 dBc) and thd_margin (every corner, missed at ss_cold with −56.5 dB and on the pending
       list), clean-clone run at commit 544c36e. `make im3` and `make distortion` record the
       other corners and the budget. The stretch row im3 (model) prints its miss.
   * - R22
     - Every operating point of the cmfb bench comes from ngspice's transient fallback, and the
       bench judged it without comparing it with the state that it expects.
     - minor
     - The bench prints vprog and the replica's error, vcm, the common mode of every node, the
       current of every cmfb output and both bias lines against their expected values at each
       capacitor point, and the start of its transient against that point. It writes no loop
       gain and no release figure when one differs.
     - Rows cmfb_stability, cm_release_high and cm_release_low at every corner, with the printed
       comparison in every cmfb run.
   * - R23
     - The design notes had grown to 1,208 lines of run-by-run tables.
     - minor
     - Each design failure is a short note with its cause, fix and run. Only the tables that the
       datasheet, README or review quote are kept.
     - None needed.
   * - R24
     - pre fell on the clock edge that starts ph3, and in the vdda domain ph3 rose first, so
       pre's and ph3's switches to the hold pair conducted together for about 2.4 ns. The hold
       pair lost 29% of ΔV/2 and vprog peaked at 0.514 V (tt) and 0.745 V (ff_hot) after the
       release, above the 0.40 V top of its span, with the clamp too slow to act.
     - serious
     - pre falls on the falling clock edge that ends the fourth ph2 after a ph1, half a clock
       before ph3. The hold pair has no reset, so its four shares under pre bring it within 0.1%
       of its level (design notes, start of the tuning loop). The clamp, behind the follower's
       6.3 µs lag, pulls back a vtune at the rail but cannot stop a fast overshoot.
     - Rows pre_gap (phases bench, every corner) and vprog_peak (top bench, every corner), and
       the logic bench's gap check, which counts pre's fall as a phase edge: pre_gap at least 246.3 ns, and vprog at most 0.219, 0.234 and 0.294 V at tt, ss_cold and ff_hot (clean-clone run at commit 24002bf).
   * - R25
     - rst_n reset every flop of the phase logic with no synchroniser. A release inside the
       recovery window with routing skew could start tick[0] one edge before tick[1], and
       tune_ready rose within a microsecond and never cleared.
     - serious
     - A two-flop reset synchroniser inside the phase logic, asserted at once and released on
       the second rising edge. rst_n is left untimed in the flow, since only the synchroniser
       takes it.
     - The logic bench releases rst_n at −100, −0.1, 0, +0.1 and +100 ns from a rising edge on
       the RTL and the kit-cell netlist, and finds tune_ready exactly 128 edges after the
       synchronised release (row logic_bench). Flow rows at the slow and fast corners.
   * - S1
     - A common-mode overload leaves node 2 at vdda and node 1 low. Gm3 is then weak, node 2's
       own source holds it high, and a CMFB with 20% of Io cannot pull it back. The filter stays
       dead after the overload.
     - serious
     - Every cmfb has a common-mode catch: a copy of the sum of its input halves, less a
       threshold, drives NMOS sinks on both sides once the node's common mode is about 0.15 V
       high. A differential swing leaves that sum unchanged. At ss_cold without the catch the
       ladder stayed latched with node 2 1.3 V above vcm.
     - Rows cm_release_high and cm_release_low of the project (cmfb bench, every corner):
       nodes 1 and 2 forced to opposite rails for 1.9 µs each way, then released.
   * - S2
     - The binding rows must hold on the extracted array, but the ac and top benches run on the
       schematic with estimated wire loads. A 3 mV drop on the source bus moves G by 2.7% at
       vprog = 0.11 V while the schematic rows do not move.
     - serious
     - gm_array is drawn common-centroid with a Metal1 and Metal2 source bus fed from four
       sides, and every bench that holds it simulates its extraction with wiring R and C. The
       estimated array loads are gone.
     - Row array_match of the array's own configuration (replica against every unit, at most
       0.5%), and every binding row on the extracted array.
