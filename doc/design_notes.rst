.. ==============================================================================
.. design_notes.rst  Design failures met on the filter and their fixes
.. ==============================================================================

============
Design notes
============

1. Failures and fixes
=====================

Each note below gives a failure met while the filter was brought up, its cause, the fix and the run
that shows it.

1.1 CMFB loop gain read through an inductor break
-------------------------------------------------

The cmfb bench first opened each CMFB loop with a 1 GH inductor and a 1 F injection capacitor. The
ladder's operating point fails Newton, and in ngspice's transient fallback the inductor and the
capacitor never settle, so at tt every node was left near 3 V and the loop gains read about
−120 dB. The loops are now probed with Tian's method (a series voltage and a shunt current at the
cmfb output, one .ac run each), which keeps the loop closed at DC and the loading exact. A series
voltage alone read a spurious +5 dB above 100 MHz, because the cmfb output is a high-impedance node.

1.2 Node 2's open loop holds a right-half-plane pole
----------------------------------------------------

With the node 2 CMFB opened, the positive Gm3 and Gm4 common-mode loop has a gain above unity, so
the loop gain starts at about −63 (36 dB, 180 degrees) at tt, and the loop-gain reader first took
it for positive feedback. The reader now takes a list of loops whose open loop has one real
right-half-plane pole. For those it checks that T starts below −1 and that the Nyquist plot circles
−1 once counter-clockwise, and it reads the margin at the unity crossing.

1.3 CMFB phase margin below 45 degrees
--------------------------------------

With pairs of w = 10 µm, l = 1 µm a unit, the node 1 CMFB loop crossed at 34 MHz with 42 degrees
(cmfb bench, tt). The second pole is the cmfb output, a diode of 2.5 µA a unit, and doubling the
grounded node capacitance only brought 48 degrees. The pairs are now w = 4 µm, l = 2 µm a unit,
which gives 59, 63 and 80 degrees at nodes 1, 2 and 3 at tt, 66, 64 and 89 at ss_cold and 52, 60
and 72 at ff_hot.

1.4 Common-mode latch after an overload
---------------------------------------

At ss_cold the ladder stayed latched with node 2 1.3 V above vcm and node 1 0.15 V below it after
both had been forced apart for 1.9 µs (cmfb bench, release case a). Gm3, with its gates at node 1,
sinks less than node 2's main source, which the CMFB cannot cut. A common-mode catch was added to
every cmfb (design review, case S1). Both release cases now end within 11 mV of the normal common
mode at every corner.

1.5 Timestep too small at the clock edges
-----------------------------------------

The phase logic as kit cells and the phase drivers, simulated together, stopped with "timestep too
small" a few nanoseconds after a clock edge (phases bench, tt, at 14.0 µs), while each part ran
alone. Changes of tolerance, integration method, shunt, pivoting and solver all still stopped. With
the logic as XSPICE gates the ac bench stopped the same way, and ngspice named the input inverter of
the ph3 level shifter, an hv pair at vddd that is barely on at 1.2 V. That inverter now uses core
devices, every bench runs with a gmin of 0.1 nS, and the benches with kit cells add 10 fF to every
node (cshunt). The phases bench then runs at every corner. The whole IP with the cells as
transistors still stopped at a clock edge (top bench, tt at 84.25 µs, ff_hot at 15.75 µs), so the
top and ac benches run the logic as XSPICE gates, and the transistor cells in the whole IP stay on
the pending list.

1.6 d_cosim on a transient with rejected steps
----------------------------------------------

The ac bench first ran the RTL of the phase logic through d_cosim with Icarus. Every run stopped
with "time reversal in Icarus Shim VPI" whenever ngspice rejected a time step after a clock edge,
and the Icarus design cannot restart for the .ac and .noise that follow. The ac bench now runs the
synthesised gate netlist as XSPICE digital models (d_lut tables from the kit's Liberty functions
and d_dff flip-flops), which take part in ngspice's step rejection.

1.7 Top bench input twice its size
----------------------------------

The first top run at tt drove ±0.18 V on each input instead of ±0.09 V, which gave 2.15 Vpp at the
output and a THD of −17.5 dB. The driver gains are now ±0.5, so the source is 0.36 Vpp
differential as planned.

1.8 Booster fault read as a missing figure
------------------------------------------

With the booster's inputs swapped, the unit latches and the booster loop has no gain above unity.
The loop-gain reader first stopped on that, which voided every figure of the gm bench. It now reads
such a loop as −180 degrees, a loop that does not regulate, and the gm bench's saturation margins
show the latch too.

1.9 Run time of the whole-IP benches
------------------------------------

A whole sign-off took 67 minutes on 8 cores, over its limit of 60 (ac at tt 8.3 minutes, top at
ss_cold 43 minutes). With any XSPICE device in the circuit ngspice lowers trtol from 7 to 1 for the
whole circuit, and at ss_cold the sparse solver made 19,896 fill-ins against 2,279 at tt, because a
few nodes there have almost no conductance. The ac and top benches now set trtol back to 7 (`set
xtrtol=7`) and put 1 TΩ from every node to ground (`rshunt=1e12`), which keeps the fill-in at 2,283
and draws about 1.5 pA at vcm against the 3.3 µA of Ib2. With reltol at 1e-3 as well, the ac run at
tt took 2.4 minutes and the top run at ss_cold 3.9, with vtune within 0.06% of the slow runs and THD
at ss_cold at −47.75 dB against −47.76 dB, and the ff_hot top run, which had stopped at 6.5 µs, ran
through. reltol was later tightened to 3e-4 (note 1.24).

1.10 Level shifters at power-up
-------------------------------

With the step control of note 1.9, the ac run at tt stopped with "timestep too small" at 0.48 µs
(node iref) while vdda was still ramping, as the cross-coupled pairs of the ph2 and ph3 shifters
flipped with nothing but gate capacitance on their nets. Every net of lvl_shift now carries an
estimated wire load of 2 fF to 5 fF, and that run and the ac run at ss_cold with −20% C run
through. The clean-clone CI run that followed still had 2 of its 27 ac runs stop in the same way
(tt seed 3 at 0.48 µs, tt with +20% C at 1.39 µs), and any one small change of the step sequence
let them through, so none was kept. Note 1.12 follows them up.

1.11 Held operating point of the ac bench
-----------------------------------------

The .ac and .noise ran on an unpowered filter, because the supplies, iref and rst_n were PWL
sources with no dc value (design review, R10). With dc values Newton still failed, even with
nodesets of all 417 nodes taken from the transient, because XSPICE flip-flops enter every operating
point in their reset state, which asserts pre. ngspice's transient fallback then ran the PWL sources
at 0 V and returned an unpowered circuit again. The bench now holds vtune by a source and sets the
logic's outputs low for the held point, the state between ph3 and ph1 of every tuning cycle. Every
run prints vprog, vcm, the three node common modes and i(vdda) against their averages over the last
tuning cycle of the transient, and prints no figure when vprog differs by more than 1 mV or a
common mode by more than 10 mV. ngspice's integrated input noise read NaN, because without mismatch
every common-mode device adds exactly nothing to the output, so the bench integrates the spectrum
itself.

1.12 Power-up stops at iref
---------------------------

The ac decks that stopped at power-up at node iref (note 1.10) drove a full 10 µA into an unpowered
bias diode, which lifted iref and vbn to 1.05 V while vdda was at 0 V. iref now ramps with vdda.
With the estimated loads of every block (design review, R11) the decks then stopped at clock edges,
first with the XSPICE output bridges at 0.2 ns edges and then with a step limit of 20 ns (two of
three decks at tt). The bridges now have 1 ns edges and the ac bench uses the top bench's 10 ns
limit, and both decks run through.

1.13 Booster offset and DC gain
-------------------------------

A booster's input offset is an error of V_DS in its triode device, which in the replica reaches the
tuned current with the factor (V_ov − vprog)/vprog and sets the cutoff (design review, R12). The
booster pair was first widened to 40u/4u in four fingers with a 4u/8u mirror, for about 0.58 mV σ
against about 2 mV before, and the compensation capacitor was doubled to 0.3 pF, because the larger
devices put the mirror's pole-zero pair near the booster loop's crossover (48.7° at tt with a 4u/16u
mirror and 0.15 pF). The pair is now 160u/2u in 16 fingers at 5 µA each (gm/I_D of 18.6 V⁻¹ at
tt), with a 6u/12u mirror and 0.5 pF, in every unit and the replica alike. Ib2 is four fingers of
2u/32u, and every copy of the local reference is built of the same finger. The gain was near 9.4 dB,
20·log 3 less the finite-G/go loss, so Gm1's six triode devices are 10.7 µm wide with their main
sources at 64.2 µm, which gives 9.93 dB at 100 kHz (top bench, tt, schematic). Without the scaled
main sources node 1 sat 52 mV below vcm.

The hand budget of the replica's input-referred offset is given below, at tt with vcm 1.60 V, vprog
0.205 V and ΔV 0.518 V. The booster row takes the kit's sg13_hv mismatch parameters, delvto_mm
(4.5 mV·µm for PMOS, 7 mV·µm for NMOS) and factuo_mm (0.4%·µm and 0.5%·µm), both over √(WL),
and dw_mm and dl_mm (3 nm each). The pair's gm is 95.8 µS and the mirror's 22.2 µS at 5.15 µA,
read at the held operating point of the ac bench (tt, extracted array) in Gm1 and on side p of the
replica, which agree within 0.01%. Side n of the replica is out of regulation at that point, where
both of its gates sit at vcm, so it is not used. Of the 0.47 mV of one booster, the pair's threshold
gives 0.36 mV, the mirror's threshold 0.27 mV and the pair's length spread 0.11 mV.

==============================================================  =================================  =====================
Source                                                          Devices                            Input-referred σ (mV)
==============================================================  =================================  =====================
Boosters (0.47 mV each, factor 4.75 on side p, 2.15 on side n)  2 × 160u/2u PMOS, 2 × 6u/12u NMOS  2.43
Triode pair threshold                                           2 × 10u/4u                         1.57
Triode pair current factor                                      2 × 10u/4u                         0.8
Side mirror                                                     2 × 160u/3u PMOS                   1.3
Ib1/Ib2 ratio                                                   48 and 4 fingers of 2u/32u         0.8
Total (root sum of squares)                                                                        3.36
==============================================================  =================================  =====================

The cutoff error is v_os/ΔV, so 3.36 mV is 0.65% at one σ and 1.9% at 3σ, against 2.9 mV (1.7%) in
the plan's budget. The boosters still dominate, because the raised vcm lifts the side-p factor.

1.14 vprog clamp from the rail
------------------------------

The clamp mirror was 4 times its diode, not the 16 of its comment, and gave 13.3 µA against the
amplifier's 30 µA (design review, R13). It is now 16 fingers (53 µA), and its threshold vcl was
raised from 0.5 V to 0.57 V, because at 0.5 V the stronger mirror loaded vtune at ff_hot with +20% C
and cut ota_gain to 49.9 dB. `make clamp` holds vtune at the rail until 2 µs and lets the amplifier
drive it at its full output (schematic). With the present boosters and the 20 µA follower vprog
read 0.874, 0.714 and 0.990 V at 4 µs at tt, ss_cold and ff_hot, and 0.2065, 0.1656 and 0.2788 V
at 99 µs, within 1 mV of the ota bench's tuned 0.2059, 0.1652 and 0.2778 V. The runs of the
present design, with the clamp at 0.70 V, are in note 1.27.

1.15 Block benches at the tuned point
-------------------------------------

The gm, cmfb and ota benches held vprog at 0.20 V and vcm at 1.5 V at every corner (design review,
R14 and R15). Each now takes its bias and vcm from the bias block and finds its corner's tuned point
itself, from Ib1, both halves of Ib2 and one unit capacitor measured in the run, at cap_carea
1.2e-15, 1.8e-15 and the corner's own value, and the worst of the three is the figure. The gm bench
found vprog from 0.121 V (ss_cold, −20% C) to 0.368 V (ff_hot, +20% C) and sweeps its margins from
0.94 times the lowest to 1.06 times the highest, which stands in for the mismatch that the cutoff
window allows. With vcm from the bias block the triode margin read 87.9 mV at ff_hot, so xrsh was
lengthened from 300 µm to 330 µm, which raises vcm by 73 mV and gives 161 mV (gm bench, schematic).
The cmfb bench's operating points all fail Newton, gmin and source stepping, and a run at ss_cold
did not finish in 30 minutes. The bench now goes to the transient operating point at once
(`optran 0 0 0 100n 10u 0`), which gives the same point within 3 µV at ss_cold in 11 s instead of
60 s.

1.16 vtune's final value
------------------------

`make settle` runs the top bench's circuit and tone for 400 µs at each corner (design review, R16)
and compares vtune, averaged over one tuning cycle, at 100, 120 and 200 µs with its value at
400 µs. At 120 µs vtune lay 0.0005% from its final value at tt (schematic array), 0.029% at ss_cold
and 0.0056% at ff_hot (extracted array), well inside the 0.1% that the design review asks. The
remaining differences are of the size of vtune's cycle-to-cycle wander, not a slow tail.

1.17 Noise contributions
------------------------

A first hand run of the ac deck at tt, with the boosters as they were before note 1.13, gave 181 µV
over 1 kHz to 500 kHz against the limit of 150 µV, 95% of it from the boosters. With the present
boosters the ac bench reads 67.68 µV at tt (cap_carea 1.5e-15) and 103.77 µV at ss_cold with −20% C
(cap_carea 1.2e-15), both with the extracted array. Each of the two decks was rerun without its
transient, from its held state alone (vtune held at 0.934175 V and 0.912819 V), which reached the
bench's operating point to the digits it prints, with `noise v(outp,outn) vin lin 2000 1k 500k 1`.
Each device's output spectrum, divided by the filter's gain and integrated over the band, gives
device figures that add in power to 67.68 µV and 103.77 µV, the same as the bench's integrated
spectrum to 0.01%. Their shares of the noise power are given below by kind of device.

===============  =====  ===============
Device           tt     ss_cold, −20% C
===============  =====  ===============
Booster pairs    50.3%  63.1%
Booster mirrors  13.5%  15.2%
Triode devices   18.8%  12.5%
Main sources     12.0%  6.4%
Trim sources     5.3%   2.9%
===============  =====  ===============

The shares by unit are given below.

=========  =====  ===============
Unit       tt     ss_cold, −20% C
=========  =====  ===============
Gm1, each  10.7%  11.5%
Gm2        9.1%   9.8%
Gm3        18.3%  20.2%
Gm4        9.4%   10.0%
Gm5        6.1%   6.5%
Gm6        6.1%   6.5%
Array      18.9%  12.5%
=========  =====  ===============

The booster tails, the cascodes, the array's wiring, the bias block, the common-mode blocks and the
tuning master add less than 0.05% together. The PSP model's channel noise gives 69% at tt and 72% at
ss_cold, its induced gate noise 16% and 18%, and its flicker noise 14% and 9%.

1.18 Late reset release
-----------------------

`make presets` runs the preset bench with rst_n released with the supply ramp (1 µs), at 20 µs and
at 60 µs (design review, R2), at tt on the schematic. Before the follower's current was doubled,
the run at 60 µs stopped with "timestep too small" at 74.26 µs (node iref). The bench had kept
ngspice's default solver, and with KLU, as in the top bench, it runs through. On the present design
tune_ready rose 64.75 µs after every release, and the runs tuned to vtune 0.93209, 0.93214 and
0.93214 V. vprog reached 3.13 V during the supply ramp in all three, before pre is asserted, and
vtune peaked at 1.074, 1.063 and 1.063 V. The runs at ss_cold and ff_hot have not been made.

1.19 Second transient operating point reads zero
------------------------------------------------

The ac bench once took its held point from a transient with a trim of the held vtune. In the CI run
every ac run at tt then printed zero for every node at its held point, vtune included. A standalone
deck showed that the first operating point from the transient fallback was right (vprog 0.2434 V)
and a second `op` in the same run gave zero on every node, and an .ac after it read a gain of
6.8e-6. The bench now takes the held point from Newton, with no trim, and its guard withholds the
figures of a run that falls back. At tt that gave fc 506.4 kHz with −20% C and 507.1 kHz with +20%
C, with vprog within 0.11 mV of the transient. ff_hot still failed Newton (note 1.23).

1.20 Drawn triode array
-----------------------

`layout/gm_array.py` places each device as two single-finger PCells in two rows of 18 columns, the
lower row the upper one reversed and turned by 180°, so both fingers of every device share the
array's centre. The replica pair holds the four centre fingers, and rings of 44 dummy fingers and of
substrate ties surround the array. Its own configuration gives no DRC error, an LVS match,
5,298.7 µm² and an array_match of 0.222% to 0.243% over the three corners (extracted). The bench
has no process gradient, so the figure measures the wiring, not the common centroid. A replica
finger whose drain lands on the other replica device's track (the planted fault) is caught by LVS.

1.21 Array match after Gm1 was widened
--------------------------------------

The first clean-clone run after Gm1's triode devices were widened read array_match 7.26% at ff_hot,
because the gm_array bench compared absolute currents against the 10 µm replica. The bench now
compares Gm1's devices per width, which gives 0.222% to 0.243% over the three corners.

1.22 Booster fault voided the gm bench
--------------------------------------

In the CI run with the planted booster fault, every gm run stopped with "argument out of range for
divide": the faulted unit's current does not move with vprog, and the secant search for the tuned
vprog divided by a zero slope, which voided the run and left the fault counted as not caught. At
ff_hot the faulted current did move, the guesses ran far outside any vprog the loop can command, and
the operating points failed every fallback. The search now ends as failed when the current stops
moving or a guess leaves 0.05 V to 0.6 V, and a unit without a tuned point has its loop gain read at
0.20 V and skips the g_dev step and the headroom span. On the faulted copy gm_loop_stability read
−180° at all three corners with no error, and on the design the gm bench gave 58.73°, 330.4 mV and
348.1 mV at tt as before. The cmfb bench's search has the same bounds.

1.23 Held operating point at ff_hot
-----------------------------------

With every output of the phase logic low, Newton converged for the ac bench's held point at tt and
ss_cold but not at ff_hot, where the guard withheld every figure. Two parts had no defined DC state:
the ph1 window latch, with both inputs low, is bistable, and the timing and hold capacitors and the
replica's gates float on leakage, which at 125 °C is far above the 1 TΩ shunt. The bench now also
pulls ph1_end, ph2 and ph3 high through 1 Ω against the logic's 1 kΩ output resistors for the held
point, which clears the latch and ties those nodes to vcm. The ff_hot deck then converged by Newton
in 5 s (vprog 0.2746 V, every node common mode within 10 mV of vcm), and at tt the new state read
506.68 kHz and 101.3 µV against 506.72 kHz and 101.2 µV in the old one.

1.24 Step control of the whole-IP transients
--------------------------------------------

In a run of every row, five of the 27 ac decks and the top deck at tt stopped with "timestep too
small" within their first 19 µs, at power-up or at rising edges of ph1_start, with the level
shifter's input half way up (trouble node iref or vcm_buf). The stopping decks were rerun for 20 µs
with one change each. With the logic replaced by PWL sources two of five still stopped, so the
XSPICE gates are not the cause, and trapezoidal integration, abstol 1e-10 or trtol 20 left some
stops too. Every deck ran through with reltol 1e-4, or with reltol 3e-4 (147 s against 107 s at
1e-3 for the tt deck). A 20 ns step limit saved 3% and moved the cutoff of the tt run with +20% C
from 507.5 kHz to 505.8 kHz, so the limit stays at 10 ns. The
ac and top benches, and the settle and preset benches outside CI, run at reltol 3e-4 throughout
(note 1.30).

1.25 Tuned-point search of the cmfb bench
-----------------------------------------

The cmfb bench found its tuned vprog from a DC sweep of vprog. In the run of note 1.24 the sweep's
first point stopped at tt and ss_cold ("timestep too small" in its transient operating point,
trouble node iref), so cmfb_stability and the release rows had no value there. Any start from
0.08 V to 0.5 V stopped in the same way, while a single operating point at 0.20 V ran through. The
bench now finds the tuned vprog by the secant search of the gm bench, one operating point at a time.
At tt (extracted array) it found 0.16625 V, 0.24602 V and 0.20613 V at −20%, +20% and the
corner's own C, and read 57.4° and 18.9 mV in 4.2 minutes.

1.26 Hold time of the ac bench
------------------------------

The ac bench holds vtune one tuning cycle after tune_ready (66.75 µs), so each of its 27 runs
simulates 69.5 µs. An earlier hold was tried with a guard that withholds a run's figures when vtune
moved by more than 0.1% over the 10 µs before the hold. At 40 µs the clean-clone drifts were
−0.044% to +0.094%, at 50 µs the tt runs read up to +0.096%, and at the ff_wcs crossing 0.104% and
0.133% with vtune still rising. So before tune_ready vtune still moves by up to about 0.1% over
10 µs, about 0.5% of cutoff, and the guard would leave little margin. The hold is back one cycle
after tune_ready and the guard stays. The next clean-clone run read drifts of −0.078% to +0.074%,
each ac run took about 9.3 minutes and the whole `.ci/run` 50 minutes.

1.27 Crossing corners
---------------------

`make crossings` runs the ota, gm, cmfb, phases and ac benches at the six crossings of
`benches/sweeps.toml` (schematic array). ss_cold_high is ss at −40 °C and 3.6 V with wcs passives,
and ff_hot_low ff at 125 °C and 3.0 V with bcs passives. tt_wcs and tt_bcs are tt at 27 °C and 3.3
V, ss_bcs is ss at −40 °C and 3.0 V and ff_wcs is ff at 125 °C and 3.6 V, each with the passive
corner named. The figures of the ac bench are at the corner's own capacitors with the hold at 39.75
µs, and the block rows are the worst of their three capacitor points. cm_release is the worse of
cm_release_high and cm_release_low, which read the same at every crossing.

All six crossings below were run on the design of commit f485f3c, with the 0.5 µm cascode and the
seeded integrator sweeps of note 1.49, one corner after the other with the command of `make
crossings`.

=======================  ============  ==========  ======  ======  ======  ======
Row                      ss_cold_high  ff_hot_low  tt_wcs  tt_bcs  ss_bcs  ff_wcs
=======================  ============  ==========  ======  ======  ======  ======
cutoff (kHz)             505.8         498.7       503.4   501.1   504.3   500.9
gain (dB)                9.99          10.03       9.99    10.05   10.04   10.00
attenuation (dB)         34.73         35.05       34.83   34.98   34.79   34.97
noise (µV)               62.3          71.1        61.8    73.8    73.2    59.6
ota_gain (dB)            63.00         65.74       64.88   63.57   62.30   66.16
ota_stability (°)        57.0          53.0        60.1    55.4    56.2    58.8
cmfb_stability (°)       53.5          50.8        52.6    51.8    52.9    51.5
cm_release (mV)          12.0          11.7        17.6    5.6     1.9     27.4
gm_loop_stability (°)    53.6          54.6        54.1    54.0    53.7    54.5
gm_headroom (mV)         447.5         141.4       328.0   342.1   296.9   267.2
gm_triode (mV)           352.8         237.6       322.1   269.6   288.0   301.1
ph1_window (ns)          499.87        499.84      499.86  499.86  499.84  499.87
phase_gap (ns)           247.7         245.6       247.0   247.0   247.0   246.4
pre_gap (ns)             247.6         245.5       246.9   246.9   247.1   246.3
=======================  ============  ==========  ======  ======  ======  ======

Every row is met at every crossing. The cutoff lies between 498.7 and 505.8 kHz, and the least
margins are cmfb_stability (50.8°), ota_stability (53.0°) and gm_headroom (141.4 mV), all at
ff_hot_low. The ota bench fell back to the transient only at ss_cold_high, where its seeded
integrator sweeps start from the working point (note 1.49).

On the design before (commit a268d33, the same command) two rows missed. gm_headroom read 30.7 mV
at ff_hot_low, set by the sense device of a booster at the top of the span (vprog 0.445 V) with its
unit's input 0.42 V above vcm, where the triode device carries 120.5 µA. The margin is the sense
device's V_SG (1.071 V) less the cascode's V_GS (0.888 V) and the sense device's V_DSsat (0.152
V). Copies of the gm bench that print every margin, run on the cells of commit 4bbba6a and with that
commit's vcm reference, put 21 mV of the fall from 74.4 mV on the drop across the degeneration,
which raises the top of the span from 0.391 V to 0.432 V and lifts the cascode's V_GS through its
body effect, and 22.6 mV on the new vcm reference, which raises vcm from 1.402 V to 1.532 V and the
current from 106.5 µA to 120.5 µA. The sense device's well is at vdda, so the margin falls with the
supply, and at ff_hot (3.6 V) the same point left 170.9 mV. ota_stability read −180° at
ss_cold_high. There, once the helpers are released, each analysis that follows a Newton solution
fails in Newton, gmin stepping and source stepping and falls back to the transient, and each one
that follows a fallback converges by Newton. The working points were the expected state (X within
1.31 mV of vcm), but the first sweep of the integrator's local loop, with vprog grounded through 1
F, started from a fallback point that the 10 µs transient could not charge: vprog at 1.3 mV and X
1.667 V below vcm, an amplifier at its rail.

`make clamp` (schematic, commit a268d33) holds vtune at the rail until 2 µs, now with the clamp at
0.70 V. Its run at ss_cold, whose operating point came from the transient fallback, did not finish
within the bench's 20 minutes while the crossings ran beside it, so `make clamp` stopped there.
ff_hot was then run with the same command on its own, and ss_cold from a copy of the configuration
with 32 minutes, where it took 18 minutes. The table below gives vprog, and the tuned vprog of the
ota bench at the corner's own C (same commit).

=========================  =======  =======  =======
vprog (V)                  tt       ss_cold  ff_hot
=========================  =======  =======  =======
at the rail (1.9 µs)       1.795    1.191    2.489
at 4 µs                    0.878    0.850    1.034
at 20 µs                   0.2553   0.2190   0.3255
at 99 µs                   0.2549   0.2190   0.3245
tuned, ota bench           0.2543   0.2185   0.3236
=========================  =======  =======  =======

vtune was down to 0.100 V at tt and 0.097 V at ff_hot at 4 µs, and to 1.389 V at ss_cold. At 99 µs
vprog lies 0.6 mV, 0.5 mV and 0.9 mV above its tuned value at tt, ss_cold and ff_hot.

1.28 Real-number model
----------------------

`model/lpf_model.sv` models the filter and its tuning master with real numbers for Icarus. Each
unit's differential current is i(v) = G·v + g3·v³ − Cff·dv/dt, with G read from a table over
vtune, and with i1 the current of a Gm1 unit the node equations are the following.

.. code-block:: text

   C1·dv1/dt + Cff·dv2/dt = −3·i1(vin) − i(v1) + i(v2) − go1·v1
   C2·dv2/dt − Cff·dv1/dt = −i(v1) − go2·v2
   C3·dv3/dt + Cff·dv2/dt = i(v2) − i(v3) − go3·v3

The master follows the phases, and every parameter comes from transistor runs of the blocks at the
corner. The first cut had no feedthrough term and read cutoffs 1.8%, 2.2% and 1.5% below the
transistors' at tt, ss_cold and ff_hot, because the transadmittance from node 1 to node 2 lags by
0.9° at 500 kHz, which raises the biquad's Q. With Cff taken from the held unit the model bench
reads 504.76, 506.51 and 503.50 kHz, within 0.135%, 0.315% and 0.006% of the transistors. IM3
reads −40.8, −38.5 and −41.6 dBc and misses the stretch row of −55 dBc by the cubic term alone,
and through the same model a 100 kHz tone at tt gives an HD3 of −48.9 dB against the top bench's
−50.9 dB. The IM3 has not been run on the transistors. The planted
fault `ib2_fingers` reads 449.8, 451.2 and 448.6 kHz, which fail model_cutoff at every corner.

1.29 Phase logic bench, reset test and flow
-------------------------------------------

The logic bench runs a self-checking testbench and a reset test on lpf_phases in Icarus, on the RTL
and on the kit-cell netlist. rst_n was first declared with an initial value of 0, so the
asynchronous resets never acted, and ph2_logic and ph3_logic read X until the first falling clock
edge. Both benches now drive rst_n low with a nonblocking assignment at time 0, which the flip-flops
see as a falling edge, as at power-up. The bench then reads 0 failures and 0 unknown outputs, and
the planted fault `ready_early` 4 failures of the ready check. The stock ORFS flow first stopped
with PDN-0185 on a 55 µm core, because the platform's TopMetal2 stripes did not fit, so the core is
95 µm wide. With the clock uncertainty of 0.5 ns applied to hold as well, hold repair put delay
gates into the registers' feedback paths, so it applies to setup alone. The routed design had no
violation, 148.708 ns of setup slack at the slow corner and 0.176 ns of hold slack at the fast one,
before the reset synchroniser of note 1.34.

1.30 Run time of the sign-off, second pass
------------------------------------------

A clean-clone `.ci/run` with the model, logic and flow benches took 65 minutes on 8 cores. ngspice's
run statistics of the tt ac deck showed most of the time in device loading and matrix factoring,
and a change of reltol at a pause of the transient never took effect: a `tran` typed in `.control`
copies the options when it is created, so from 25 µs to 40 µs the run took 7,267 time points with
and without the change. With the transient as a netlist `.tran` the change took effect, but two ac
runs then stopped at clock edges (ss_cold seed 2 at 26.75 µs, seed 5 at 54.26 µs). The ac and top
benches therefore run at reltol 3e-4 throughout, and the ac, top and phases benches use KLU for
their transients, which factors this matrix in about a third of the time and moved the tt cutoff
by about 0.1%. The clean-clone `.ci/run` at commit 5d04289 then ended SIGNOFF PASS in 35 minutes.

1.31 Settling guard of the ac bench at ss_cold
----------------------------------------------

A clean-clone `.ci/run` at commit c86cac8 ended SIGNOFF FAIL: the ac run at ss_cold seed 3 printed
no cutoff, because vtune had moved by −0.1065% over the 10 µs before the hold, just over the guard's
0.1%. The same deck had passed the guard in the run before (520.3 kHz), so a run near the bound can
fall on either side of it. The transient now pauses at 69.5 µs and, while the drift exceeds 0.1%,
runs on by 10 µs at most three times, and a run that still moves then prints no figure. The pause
must be deleted after the loop, or every point of the .ac and .noise ends in an ngspice error. The
clean-clone `.ci/run` at commit bb7e4c7 ended SIGNOFF PASS in 46 minutes, with every ac run held at
68.75 µs (drifts −0.079% to +0.079%) and ss_cold seed 3 at 520.5 kHz.

1.32 Booster noise at low capacitance
-------------------------------------

The noise row is judged at nominal C, and with cap_cmim 20% low at ss_cold the tuned vprog falls to
0.122 V, where a booster's input noise reaches the triode device's current with a gain near 6. The
ac bench read 167.3 µV there against the specification's 150 µV (ss_cold, cap_carea 1.2e-15,
extracted array, clean-clone run at commit bb7e4c7). The booster pair is now 160u/2u in 16 fingers,
near weak inversion at its 5 µA, for twice the gm, and the mirror 6u/12u against flicker. The
compensation capacitor grew to 0.5 pF, which keeps the booster loop's crossover near 10 MHz
(gm_loop_stability 55.2° at tt, gm bench, schematic). The same ac run then read 103.8 µV at 507.2
kHz, and six seeds there 501.3 to 511.6 kHz (mean + 3σ 517.4 kHz), before the follower change of
note 1.35. The clean-clone run at commit 73b25e4 reads 103.7 µV and 499.8 to 513.4 kHz there.

1.33 Start of the tuning loop
-----------------------------

pre fell on the rising clock edge that starts ph3, and the vdda level shifter's rising output is
the faster one, so the preset's and ph3's switches in series to the hold pair conducted together
for about 2.4 ns. The hold pair lost 29% of ΔV/2, and vprog peaked at 0.514 V (tt) and 0.745 V
(ff_hot) after the release, above the 0.40 V top of the span that gm_triode and gm_headroom check
(top bench records, clean-clone run at commit b9a3ec2). The vprog clamp sits behind the follower's
lag of 6.3 µs, so it pulls a vtune back from the rail but cannot stop an overshoot of a few
microseconds.

pre was first moved to the falling edge that ends the second ph2, half a clock before ph3
(pre_gap 246 ns at every corner, phases bench). vprog still peaked at 0.285 V (tt) and 0.478 V
(ff_hot), because the hold pair was reset to vcm in every ph3 under pre and so was one share (17%)
short of its level at the release. The integrator ran vtune up by about 1 V before the lagged
vprog caught up. The hold pair now has no reset, and pre falls after the fourth ph2, when the
shares have brought it within 0.1% of its level from any start. vprog then peaks at 0.219 V (tt)
and 0.295 V (ff_hot) and the loop settles within 8 µs of the release (top bench, extracted array,
with the present boosters). The clean-clone run at commit 73b25e4, with the 20 µA follower, reads
0.219, 0.234 and 0.294 V at tt, ss_cold and ff_hot.

1.34 Reset synchroniser
-----------------------

rst_n cleared every flop of the phase logic and was released with no synchroniser. A release inside
the flops' recovery window with routing skew can start tick[0] one edge before tick[1], so that
tune_ready rises within a microsecond of the release and never clears. A two-flop synchroniser,
cleared by rst_n at once, now releases every other flop just after the second rising edge, and
tune_ready rises on the 128th edge after that release. The logic bench releases rst_n at −100,
−0.1, 0, +0.1 and +100 ns from a rising edge on the RTL and on the kit-cell netlist. At zero delay
a coincident release is taken by the same edge on the RTL and by the next one on the netlist, and
both read exactly 128 edges to tune_ready. rst_n is left untimed in the flow, whose routed design
then reads 148.706 ns of setup slack at the slow corner and 0.123 ns of hold slack at the fast one
(`make flow`).

1.35 Booster pair against headroom
----------------------------------

The 160u/2u booster pair cost the tuning loop about 6° of phase margin at −20% C (ota_stability
49.8°, 49.1° and 47.1° at tt, ss_cold and ff_hot, ota bench, schematic, against 56.0°, 56.3° and
52.6° with the 40u/4u pair), and 45.3° at the ss_bcs crossing. Every booster's reference gate hangs
on vprog, and the follower that drives it now runs at 20 µA in two fingers of the vtune0 diode's
size, which gives 55.95° at tt, 52.86° at ff_hot and 52.59° at ss_bcs.

The wider pair's lower V_SG also costs its sense device headroom, and gm_headroom at the ff_hot_low
crossing reads 74.4 mV against the row's 100 mV, where the 40u/4u pair left 149.2 mV (gm bench,
schematic, `make crossings`). A pair of 80u/4u read 124.7 mV there, but it needed 0.73 pF to keep
the booster loop at 55.6° (ff_hot), and with the stronger follower the tuning loop still read
44.1° at ss_bcs, so it was not kept. The miss stays open.

1.36 Run time of the sign-off, third pass
-----------------------------------------

The clean-clone `.ci/run` at commit 73b25e4 ended SIGNOFF PASS for both configurations in 61.8
minutes on 8 cores, against 36.8 minutes at commit b9a3ec2. The six ac runs at ss_cold with −20% C
add about 55 core-minutes, every ac run took 8 to 10 minutes against 6.6 to 8.2 before, and other
runs shared the machine for about the first and last ten minutes. The rows' runs need about 400
core-minutes, so even a full packing of 8 cores takes about 50 minutes, and the six low-C runs came
last, with one of them alone for 8 minutes. No fix is made yet. The ac bench's run time is the
lever, and the item stays on the pending list.

1.37 Top bench stop at the ph3 edge
-----------------------------------

The CI run at commit f68845a stopped the top bench at tt with "timestep too small" at 99.26 µs
(trouble node iref), and a local run of the same commit stopped at 75.26 µs, while the clean-clone
run at 73b25e4 had run through. Magic names the extracted array's net pieces differently in each
extraction, and that alone changes the step sequence. Both stops came 5.5 ns after a rising clock
edge on which ph3 rises and ph1_end falls, with the cross-coupled pairs of both level shifters
flipping together. iref is only the first free node that ngspice tests, so it names no device. The
stopping deck ran through with any one of reltol 1e-4, trapezoidal integration, trtol 5 or abstol
1e-11, but not with itl4 50, and six copies with ciref changed by up to 0.3% ran through at reltol
3e-4. So the stop is a rare event of the step sequence, about one tt run in eight. The top bench now
runs at reltol 1e-4, which the kit's notes advise and signoff sets for every other deck. The
stopping deck and six copies with ciref changed by up to 0.2% ran through at tt, and each corner's
run (top bench, schematic of the blocks, extracted array) took 19 to 20 minutes with up to five runs
on the machine, against 13 to 14 minutes at 3e-4 in a CI run. THD moved by at most 0.15 dB (−49.77
against −49.91 dB at ss_cold), and vtune_settling reads 0.085% to 0.097% against 0.017% to 0.031%
(limit 1%, clean-clone run at commit 0238585), so every row of the bench stays met.

1.38 Tuning transient of the ac bench
-------------------------------------

Every ac run paid for a whole-IP tuning transient of 70 µs, and the filter held about 40% of its
device evaluations, although the filter draws no DC current from vprog, vcm, vbn or vbp and so does
not set the loop's balance point. The ac bench (benches/ac.py) now runs the tuning transient on the
tuning side alone: bias, tuning master, phase drivers, the phase logic as XSPICE gates and the drawn
array with the replica, with the filter's capacitance on each shared line lumped (6.5 pF on vprog,
4.6 pF on vbp, 1.8 pF on vcm and 0.28 pF on vbn, line_load bench at tt on the schematic). The whole filter is then
solved by Newton with vtune set so that vprog equals the tuned average of the last tuning cycle,
because the follower's mismatch draw in the second deck differs from the first. Each sample's
replica, OTA and follower draws therefore come from the tuning deck and its units' draws from the
filter deck, which are independent draws of the same distributions. A fallback to ngspice's
transient operating point fails the run. The guard withholds the figures when vprog misses the
tuned value by more than 1 mV, vcm by more than 20 mV, or a node's common mode or differential
voltage sits more than 50 mV from vcm or from balance.

At tt the split bench tuned to vprog 0.206473 V and read fc 505.48 kHz, where the whole-IP deck on
the same build read 0.206664 V and 505.99 kHz, 0.1% apart (local runs at commit 0238585's
sources, schematic with extracted array). Without the lumped loads, or with twice
the vprog load, the tuned vprog moved by at most 0.035 mV, so the loads do not explain it. The
difference is of the size that the step limit alone made in the whole-IP deck (note 1.24). The
tuning deck took 264 to 284 s and the whole-IP deck 528 s, each with three to five runs on the
machine, and the filter deck takes about 40 s.

The new draws are other chips of the same distribution. In the clean-clone run at commit 0238585
the six seeds at ss_cold read 502.5 to 517.1 kHz (mean ± 3σ 494.7 to 524.8 kHz), against 501.7 to
514.4 kHz before, so the stretch row cutoff_tight_mismatch (±3%) now misses at sample 4 while the
binding rows keep their margin. It stays on the pending list.

1.39 Run time of the sign-off, fourth pass
------------------------------------------

With the split ac bench and the top bench at reltol 1e-4, the clean-clone `.ci/run` at commit
0238585 ended SIGNOFF PASS for both configurations in 41.4 minutes on 8 cores, the specification's
rows in 37.3 minutes. An ac run took 3.8 to 7.3 minutes (177 core-minutes for 33 runs, against 290)
and a top run 15.2 to 16.1 minutes. The top runs start once the 27 ac runs of the locked rows are
under way, about 14 minutes in, so they set the end. Clean-clone runs at commits 641f7bc and
f600973, which change only documents, took 45.7 and 47.7 minutes with nothing else on the machine.
Their ac runs took 162 and 187 core-minutes, but their top runs took 20.2 to 20.9 minutes, their
phases runs 9.8 to 11.2 and their cmfb runs 5.7 to 9.1, about a third longer than in the first run.
The run time is therefore 41 to 48 minutes on this machine, and the top bench is the lever for the
next pass.

1.40 Hold time of the ac bench, second pass
-------------------------------------------

The CI run at commit 1a59b2b ended SIGNOFF PASS in 51.5 minutes, against the 45 set for this
design. The 33 ac runs held more than half of the sign-off's core-minutes, and the top runs start
only once the 27 ac runs of the locked rows are under way. In the top runs of the clean-clone run at commit
f600973 the loop had settled about 25 µs after supply-up at every corner, and from there to 120 µs
vtune wandered by up to about 0.1% over 10 µs with no trend. Note 1.26 had moved the hold back to
tune_ready because a run that still moved at 40 µs failed the drift guard. Since note 1.31 such a
run goes on by 10 µs instead, so the hold is now at 39.75 µs, on the same phase of the tuning cycle
as before. The 33 ac decks of the f600973 run, rerun locally with the new hold on the same
netlists, read cutoffs −0.14% to +0.15% from the old ones (mean −0.03%), the size of the loop's own
wander, and one run (ff_hot, +20% C) went on to 49.75 µs. The tuning deck took 150 s on average
against about 290 s. The clean-clone `.ci/run` at commit 24002bf then ended SIGNOFF PASS for both
configurations in 29.0 minutes on 8 cores (rows 24.9 minutes, planted faults 3.4 minutes), with ac
runs of 2.2 to 3.4 minutes and top runs of 14 minutes. There one ac run went on to 49.75 µs, and
the drifts at the hold read −0.084% to +0.079%. KLU was also tried in the two filter decks and not
kept: ngspice runs no .noise with it, and the model bench's operating point at ss_cold failed to
converge with it (local runs on the same netlists). A clean-clone `.ci/run` at commit c0bfa96,
whose decks are the same, ended SIGNOFF PASS in 30.7 minutes, and its cutoffs lay within −0.10% to
+0.17% and its THD within 0.15 dB of the 24002bf run's, from the array's new extraction.

1.41 Distortion budget of the ladder
------------------------------------

`make distortion` (benches/distortion.py) solves the whole filter at tt with vprog held at its tuned
value through vtune, finds every node's swing for tones sized to 1 Vpp differential at the output,
and runs each unit alone with its input and output forced to its nodes' waveforms. Each unit's
distortion current, carried to the output by its node's transimpedance, gives its share of the
output's HD3 at 100 kHz and of IM3 at 200 kHz and 500 kHz (tones at 300 kHz and 400 kHz, 0.25 V
each). The sums are taken with the differential swing alone and with each node's common mode from
the whole filter added, and both are checked against a transient of the whole filter at the same
point. The table below compares the design before the linearity work (commit d441381) with the
present one (commit e2f6a27), both from `make distortion`, tt, schematic with extracted array.

=============================================  =============  =============
Figure at tt                                   before         present
=============================================  =============  =============
node 2 swing at 300 and 400 kHz (× output)     1.50 and 1.79  0.75 and 0.90
node 1 swing at 300 and 400 kHz (× output)     0.58 and 0.92  0.58 and 0.93
a3/a1 of Gm6 (/V²)                             −0.133         −0.106
HD3 at 1 Vpp, swing alone (dB)                 −51.4          −57.8
HD3 at 1 Vpp, with common mode (dB)            −53.0          −62.6
HD3 at 1.13 Vpp, whole filter (dB)             −50.9          −60.5
IM3, swing alone (dBc)                         −41.2          −52.0
IM3, with common mode (dBc)                    −45.5          −62.1
IM3, whole filter (dBc)                        −45.2          −62.0
unit that sets the output's HD3                Gm4 (66%)      Gm6 (114%)
=============================================  =============  =============

The triode devices set g3 by their own mobility degradation. With Gm4's two devices replaced by a
square-law equation fitted to their G and current, its HD3 fell from −52.5 dB to −100.3 dB, while
an ideal booster, outputs held at DC, and fixed CMFB and CMFF outputs each moved it by 0.05 dB or
less. The cubic falls with overdrive, by about 2.2 dB of HD3 for each 0.1 V of gate. The
pseudo-differential units also put an even-order common mode on the nodes (7.2 mV at 200 kHz on
node 2 before), which mixes with the differential swing because a unit's G depends on its input
common mode. Before the work it cancelled part of the cubic, 1.6 dB of HD3 and 4.3 dB of IM3.

1.42 Node scaling of node 2
---------------------------

Node 2 swung 1.50 and 1.79 times the output at 300 and 400 kHz, and Gm4 and Gm5, which read it, set
two thirds of the output's HD3. Its voltage is scaled down by two while the response stays, since
v2 = G1·vin/G4 at DC and ω0² = G3·G4/(C1·C2): G4 and G5 double and G3/C2 halves. Gm4 and Gm5 are
now two units each (array positions 4a, 4b, 5a and 5b), Gm3 stays one unit, and C2 doubles. The
cmfb units of nodes 1 and 3 follow their units (6 and 3). The array holds 22 unit devices and the
replica pair, 6,888 µm² (133.3 µm by 51.7 µm). Node scaling alone raised the supply current at tt
from 1.87 mA to 2.22 mA and the top bench's THD at tt from −50.9 dB to −55.1 dB, and the model's IM3
by about 9 dB at every corner (top and model benches, schematic with extracted array).

With Gm4 doubled, cmfb_stability read −180° at every corner. A common-mode rise on node 1 is carried
by Gm3 to node 2 and back by Gm4, a positive loop whose gain had been about 0.5 and became about 1,
so node 1's open CMFB loop changed sign between capacitor points and the loop reader, which expects
a right-half-plane pole on node 2 only, read it as unstable. Gm3 now takes a third of its current
from its CMFB part (trims of 8u, main sources of four fingers) and node 2 has a cmfb of two units.
Node 2's common mode then answers twice as strongly, and cmfb_stability read 54.4° at tt (cmfb bench,
tt, schematic with extracted array).

1.43 Linearity of the unit
--------------------------

With node 2 scaled, Gm6, which reads the output itself, sets the output's HD3, so the unit's own
cubic must fall. The unit now has rppd between each booster's sense node and the triode drain: the
drain falls as the current rises, which offsets the mobility's compression. vcm is set by a narrow
diode in strong inversion plus 0.33 V on rppd, whose overdrive grows with temperature, so that vcm
sits about the same above the triode threshold at tt, 0.02 V lower at ss_cold and 0.07 V higher at
ff_hot than before, where ff_hot's cubic is the least helped by the resistor. The resistor also
raises the triode devices' own V_DS at a given G, which lowers the boosters' noise gain
(V_ov − V_DS)/V_DS. The designs below were run for the row thd_margin (top bench, schematic with
extracted array).

==============================================  =======  =======  =======  ==========  ==========
Design                                          tt (dB)  ss_cold  ff_hot   IM3 at tt   supply tt
==============================================  =======  =======  =======  ==========  ==========
before (commit d441381)                         −50.91   −49.86   −50.55   −45.07 dBc  1.87 mA
half-size units, full cancellation              −46.52                     −31.00 dBc  1.49 mA
node scaling, 0.45 kΩ of 1u rppd                −61.00   −54.87   −64.87               2.33 mA
node scaling, 0.58 kΩ of 1u rppd                −63.44   −59.37   −64.76               2.36 mA
node scaling, 0.65 kΩ of 1u rppd                −64.04   −60.07            −53.55 dBc  2.38 mA
0.45 kΩ of 4u rppd, 1 µm cascode                −60.08   −56.23   −63.12   −56.52 dBc  2.32 mA
==============================================  =======  =======  =======  ==========  ==========

The half-size units (5u/4u triode devices, half the current, C1 and C3 halved, before node scaling)
were tried to free current for overdrive. With full cancellation their differential HD3 fell to
−95 dB (`make distortion`, tt), but the common-mode mixing rose to −58.2 dB of HD3 and −33.7 dBc
of IM3, because a strong resistor makes G depend strongly on the input common mode, and without the
resistor they read 85.3 µV of noise at tt against 67.9 µV (ac bench, tt). They were not kept. More
resistance helps ss_cold's THD and costs IM3 at tt, through the same common-mode mixing, and supply
current, since the triode devices need more V_DS. The clean-clone run at commit b468f4d, with 0.65 kΩ,
failed three rows: im3_transistors (−53.55 dBc), cutoff_3sigma at ss_cold (541.8 kHz) and ota_gain
at ff_hot with +20% C (47.3 dB). Sample 5 at ss_cold read 529.7 kHz, and 519.9 kHz with the
resistors' mismatch switched off (525.0 kHz without the array's, 524.1 kHz without the boosters'),
because a 1u by 2.25u rppd has a σ of 1.23% (0.24% at 4u by 9u, 40 instances each at ss_cold). The
present resistor is 4u by 6.2u. At ff_hot with +20% C vprog reached 0.445 V, where the vprog clamp,
set at 0.57 V, already loaded the amplifier. The clamp now acts at 0.70 V, and ota_gain there read
64.9 dB (ota bench, ff_hot, with 0.45 kΩ). The present design meets im3_transistors at tt and misses
thd_margin at ss_cold, with the best figure of −60.07 dB from the 0.65 kΩ design, which failed the
rows above. The IM3 figures of the table were read with the clock running, which adds the
simulator's own vprog wander (note 1.48), and the held im3 bench reads −61.88 dBc for the present
design.

1.44 IM3 on transistors and in the model
----------------------------------------

The im3 bench runs the whole IP from supply-up as the top bench does, with tones at 300 and 400 kHz
sized to 0.25 V each at the output from the ac bench's gain at tt (9.74 dB and 10.00 dB). The clock
stops 1.75 µs after tune_ready, and benches/fft.py analyses 75 µs to 115 µs with the tuning held
(note 1.48). Before the linearity work the bench, then with the clock running, read −45.07 dBc at tt
against the model's −40.9 dBc. The present design reads −61.88 dBc at tt, twice on two extractions,
and −57.32 dBc and −65.61 dBc at ss_cold and ff_hot (im3 bench and `make im3`, schematic with
extracted array, commit 4fc51f7). The model reads −51.2, −47.4 and −55.2 dBc at tt, ss_cold and
ff_hot, 10.7 dB, 9.9 dB and 10.4 dB worse than the transistors. The model has no node common mode,
and the budget of note 1.41 shows the same gap at tt between its sums with the swing alone (−52.0
dBc) and with the common mode (−62.1 dBc). The budget's own whole-filter transient at the held vprog
reads −62.0 dBc at tt, 0.1 dB from the im3 bench. The clean-clone run at commit 544c36e, with the
0.5 µm cascode of note 1.49 and the array's capacitance alone (note 1.50), reads −62.22 dBc at tt,
and `make im3` on the same design (commit 6eed270) reads −57.73 dBc at ss_cold and −65.78 dBc at
ff_hot.

1.45 Crossing corners of the present design
-------------------------------------------

ss_cold_high and ff_hot_low were first run after the linearity work at commit 47046ff and read the
figures of commit a268d33 that note 1.27 gives for the two misses. Note 1.27 holds all six crossings
of the present design and the causes of those misses.

1.46 Balance search of the model bench
--------------------------------------

With the degenerated units the model bench ran past its time-out at tt. Its secant search on vtune
started at the preset and stepped into points whose operating point did not converge, and once the
error was solved to the printed digits the next step divided by zero. The search now starts from
the first sign change of the error in the bench's own vtune sweep and stops when a step no longer
moves vtune. The model bench then ran at tt, ss_cold and ff_hot in the clean-clone run at commit
e2f6a27, and its patience was raised from 6 to 12 minutes because the ss_cold run took close to 6
minutes on a loaded machine.

1.47 Top runs past their time-out
---------------------------------

At landing of commit a268d33 the three top runs stopped at their 25-minute time-out, against 16.5
minutes in the clean-clone run at commit e2f6a27. The host was at least 1.5 times slower, and the
deck spends about 780 of the 1,000 time points of each tuning cycle in 8 ps to 30 ps steps at the
six phase edges. chgtol at 0.1 pC removed 38% of the points but stopped the ss_cold top run with
"timestep too small" at 97.75 µs, so it was dropped. The fix is note 1.50. In that chgtol run an ac
hold loop repeated its failed measures until the time-out. The ac and distortion loops now clear
their flag before each test, and tests/test_ac_bench.py runs both ac loops in ngspice.

1.48 vprog wander in the whole-IP transients
--------------------------------------------

The im3 bench read −54.24, −56.52 and −59.27 dBc at tt on one deck in three runs, because the
extraction's net pieces were named differently each time and the step sequence changed. With the
clock running, the cycle mean of vprog wanders by 0.08 mV rms (top run, tt), uncorrelated between
runs that differ only in step control, so the simulator causes it. The sidebands it spreads reach
−64 dBc to −74 dBc. The im3 bench now stops the clock after its 137th pulse, 1.75 µs after
tune_ready, and analyses 75 µs to 115 µs with the tuning held. It writes no record when a phase is
high or vprog moves by 0.5 mV. The lines between the products fell to below −94 dBc, and the tt run
took 11.7 minutes against 22.8 minutes. The top bench keeps its clock running, and its THD at tt moved
between −60.08 dB and −60.53 dB over three step settings.

1.49 Cascode length and the ota bench's integrator sweeps
---------------------------------------------------------

gm_headroom at ff_hot_low and ota_stability at ss_cold_high missed (note 1.27). The cascode of every
unit and of the cmff replica is now 0.5 µm long instead of 1 µm, the best of three tried on the gm
bench, which gives 141.4 mV at ff_hot_low and lowers the cutoff at tt by 0.54% (ac bench, tt,
commit f485f3c). The ota bench now solves the working point with the 1 F left out before each
integrator sweep, and it withholds the loop when X is 20 mV or more from vcm. ota_stability then
reads 56.95° at ss_cold_high (ota bench, schematic, commit f485f3c). The distortion budget has not
been rerun with the shorter cascode.

1.50 Array extraction in the filter benches
-------------------------------------------

Two later clean-clone runs ran their ac runs 1.6 to 2 times slower than at commit e2f6a27, and their
top runs would have passed 25 minutes. The array's wiring resistance made each iteration 1.46 times
as costly (first 12 µs of the tt top deck, 143.0 s against 97.9 s). The filter's benches now take the
array's capacitance alone, and the array's own sign-off keeps the resistance for array_match (0.24%
against 0.5%). Without the resistance the cutoff at tt reads 0.37% higher (503.5 kHz against 501.7
kHz, ac bench, commit a0a41fa against the run at e2f6a27), with the same gain and noise. The
clean-clone runs at commits 544c36e and e078268 took 27.3 and 25.6 minutes and gave the same figures
to every printed digit.

