Design review
=============

The plan of katslope was read against the specification before any circuit was drawn, by reviewers who had no part in it, and the plan was then changed. A second reading of the plan added one case on how the mismatch rows are judged, a reading of the whole circuit at every corner added rows 12 to 15, a reading of main after the blocks were drawn, with the work that followed it, added rows 16 to 23, the findings of the reading after the first whole circuit that concern the chip model and the datasheet are rows 24 to 27, and a reading of main after sign-off, with the work beyond the specification, added rows 28 to 32. The table keeps each failing case, the fix, and the test or run that covers it, with its result where it has run. A figure in rows 1 to 15 comes from the clean-clone CI run of ``make test`` on commit f7bce94 unless it says otherwise, rows 16 to 23 name the clean-clone CI run of commit 7badd8d, rows 24 to 27 the clean-clone CI run of commit 988a59a, which repeated every figure of rows 16 to 23, and rows 28 to 32 the clean-clone CI run of commit 710e721. In both runs every whole-circuit bench simulated kat_core, kat_amp and kat_ladder from their extracted layouts (capacitance only) and the other blocks from their schematics. The other figures come from ``signoff sim signoff/katslope.toml BENCH --corner CORNER`` or from the make target named, on the schematics of every block.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - test or run, result
   * - 1
     - One npn13G2 at Q1 and eight at Q2: the kit draws one 10 % area sigma per instance, so the bipolars alone move VOUT by about 119 mV at 3 sigma at code 15.
     - serious
     - Q1 nine units and Q2 72 units, each a separate instance.
     - core_mismatch bench (30 samples, 27 C), sigma of VBE1 - VBE2: 0.704 mV at tt with the core mirror in 10/8 units, met (1.018 mV with the 20/4 mirror, schematic). Over 100 samples, run once outside CI on the schematic, it reads 0.986 mV, and the kit's 10 % area sigma alone predicts 0.94 mV, so the margin is thin. op bench rows vout27_low and vout27_high: 0.953 V and 1.042 V at tt, 30 samples, met.
   * - 2
     - First-order alpha and beta leave slopes up to 0.2 mV/C off, because of the card's TNF and the resistor setting the current.
     - serious
     - Taps fitted from VBE(T) and dVBE(T) of the core branch with the chosen resistor, rounded to whole units, corrected once from a whole-circuit sweep.
     - tests/taps.test (known alpha and beta, rounding, garbled input): passes in ``make unit``. sweep: slope_err_mv_per_c 0.0022 mV/C at tt, 0.013 mV/C at slow and 0.0077 mV/C at fast, met.
   * - 3
     - A check of the bipolar current within 50 % of nominal rejects a working core at slow, -40 C and at fast, 125 C.
     - serious
     - The running check is state-based: dVBE within 10 % of nf kT/q ln 8, and VA - VB within 10 mV, which holds only while the amplifier holds the loop. The first check used the ratio of the two branch currents, which the extracted core no longer names (Design failures, "Core check on device currents that extraction renames").
     - tests/measure.test, coreRunning cases (working core at both extremes passes, dVBE 12 % off, half of dVBE and a loop error of 10.5 mV either way fail): pass. Every bench calls the check at every point it judges.
   * - 4
     - A second state with current in R1a and R1b but none in the bipolars survives a start-up that senses VG or the mirror current.
     - serious
     - kat_startup senses a unit npn13G2 on VA and kicks VG until Q1 runs, and draws under 10 nA afterwards.
     - startup bench (codes 0 and 15): at most 10.7 us at tt, 12.0 us at slow and 8.6 us at fast, each at -40, 27 and 125 C, met. startup_state bench from VA = VB = 0.62 V with 30 samples: 7.5 to 7.8 us at tt and 7.0 to 7.4 us at slow over the 30 samples, met. brownout bench: 6.0 us at tt and 3.2 us at slow, met.
   * - 5
     - A buffer input range of 0.85 to 1.20 V leaves 4 mV at code 15 and 125 C, and nothing at 2 sigma.
     - serious
     - Buffer input range 0.75 to 1.32 V with a PMOS input pair.
     - buffer bench over 0.75 to 1.32 V at slow, -40 C and at fast, 125 C, 3.0 V: 0.0025 % at slow and 0.0076 % at fast, met.
   * - 6
     - slope_error had no budget; the hbt and res crossings move code 0 by up to -0.052 mV/C, and the locked corners never show it.
     - serious
     - Slope-error budget added; M1, M3 and M5 cascoded; crossings run once outside CI.
     - sweep: 0.0022 mV/C at tt, 0.013 mV/C at slow and 0.0077 mV/C at fast. ``make crossings`` on commit 6724fb0 (doc/crossings.md): 0.0075 mV/C at fast and 3.0 V, 0.034 mV/C with hbt wcs against res bcs and 0.028 mV/C with the reverse, every code, met.
   * - 7
     - R2 drawn apart from the ladder unit breaks the cancellation of the kit's mismatch mean and of rppd's end-resistance coefficient.
     - minor
     - R1, R2 and R3 built from one unit, R2 twenty units.
     - sweep at tt, code 15: slope 2.000 mV/C at tt, code 15 (0.0002 mV/C off). op bench, sample mean against the nominal run: at code 15 the sample mean of 30 samples is 0.9999 V against 1.0024 V in the nominal run.
   * - 8
     - The amplifier bias falls to 0.37 of its code-0 value at code 15, slow, and its noise then breaks the noise budget.
     - minor
     - At least 2 uA per amplifier input device at code 15, slow, -40 C; CF about 12 pF.
     - noise bench at slow, code 15, with each source's share: 171.7 uVrms, met. startup bench at slow: at most 12.0 us, the later of codes 0 and 15.
   * - 9
     - The line-deviation shares were added as root-sum-square although they are fixed curve shapes.
     - minor
     - Shares added linearly to 1.0 mV; the resistor type chosen by a bench.
     - resistor-choice bench at codes 7 and 8: rsil 0.41 and 0.51 mV, rppd 0.69 and 0.78 mV, rhigh 1.32 and 1.40 mV, with equal noise for all three once the noise deck left the transient fallback; rsil is used. sweep, line_dev_mv: 0.445 mV at tt, 0.471 mV at slow and 0.458 mV at fast, met.
   * - 10
     - With VDDD absent or late, the symmetric level shifters keep a random pattern, so VTAP floats or R3 taps are shorted.
     - minor
     - Every shifter wakes in a fixed state with VDDD absent, bit 0 high, so the ladder sits at code 0.
     - lvlshift bench, wake_ok at tt: 1. vddd_late bench (VDDD at 0 for 100 us): one SW line high and VOUT within 0.001 % of its code-0 value at tt (printed as 0 %), met; the planted fault tests/faults/shift0_no_wake.patch is caught by this row.
   * - 11
     - The rows vout27_low and vout27_high take the extreme over the codes before the statistics. A 2.5 mV sigma error in dVBE gives code 15 a 3-sigma range of 0.892 to 1.108 V, yet the minimum over codes has a mean - 3 sigma of 0.907 V and passes.
     - serious
     - The op bench prints VOUT for every code, and the rows vout27_code0 to vout27_code15 hold each code's own mean - 3 sigma and mean + 3 sigma to 0.9 V and 1.1 V.
     - op bench at tt with 30 samples: every code within 0.949 to 1.046 V, met.
   * - 12
     - At slow, the eleven codes whose first sweep point came from ngspice's transient fallback zig-zag by 2 to 4 mV in dVBE between neighbouring 5 C points and read 22 to 28 mV of line deviation, while VA - VB stays smooth. At fast, codes 1 and 4 fell back and read 3.1 and 4.2 mV.
     - serious
     - No operating point comes from the fallback. The sweep, stability, psrr and noise benches take nodesets from a power-up transient of the whole circuit (benches/twopass.tcl), refuse the fallback, and fail when Newton, gmin or source stepping cannot reach the point. Each code is swept both ways from the corner temperature in 2.5 C steps.
     - sweep bench at tt, slow and fast: line deviation at codes 7 and 8 of 0.445, 0.471 and 0.458 mV; sweep_kink row (largest second difference over every code, 0.5 mV) 0.088 mV at tt, 0.105 mV at slow and 0.097 mV at fast; met. No log of a judged run holds "Transient op started", because benches/twopass.tcl fails on that line. tests/twopass.test and tests/netlist.test: pass.
   * - 13
     - No phase margin at any corner and no noise at slow was measured, for the same reason.
     - serious
     - As in row 12.
     - stability bench, every code: core loop 98.1 deg at tt, 100.5 deg at slow and 93.6 deg at fast, buffer loop 80.9, 86.8 and 74.3 deg; noise bench at slow, code 15: 171.7 uVrms; all met. psrr bench at every corner: 36.1, 36.3 and 35.7 dB, against the 45 dB stretch row.
   * - 14
     - The locked line-deviation row looks at codes 7 and 8 only, so the corrupted code 4 at fast passed unseen, and the deviation grows with the code (0.1 mV at code 2, 1.48 mV at code 15, tt).
     - minor
     - A project row holds the largest line deviation over all 16 codes to the specification's 4 mV at every corner.
     - sweep bench, line_deviation_all: 1.320 mV at tt, 1.312 mV at slow and 1.456 mV at fast, met.
   * - 15
     - An own least-squares fit of the typical sweep, a 1 C grid and supply steps of 3.0 V and 3.6 V agree with the project's figures where the operating point was good.
     - none
     - None needed.
     - tests/measure.test, lineFit and sweepFigures cases with known answers: pass.
   * - 16
     - Benches shared results: the sweep, stability, psrr and noise benches of a corner took the power-up nodesets that the first of them left in build/powerup/, so a state that one run left could stand in for a run never made, at another corner, sample or fault rerun.
     - serious
     - Every two-pass bench runs its own power-up in its own run folder; the store, its lock and its tests are gone, and no mismatch sample starts from another's state.
     - tests/twopass.test, powerup-1 (a refused power-up fails and leaves no nodesets): passes. Clean-clone CI run of 7badd8d: every two-pass bench folder holds its own powerup.raw, and the benches read no file of another bench; every row that these benches judge has its figure but the stretch row psrr_stretch at tt (row 17).
   * - 17
     - CI took 46 to 48 minutes and 358 min of CPU against its 30 minute aim, and a power-up for every two-pass bench adds to it.
     - serious
     - Cheaper analyses with every row's corners, codes, grid, samples and kind of analysis kept: gmin stepping that wastes fewer iterations, one sweep leg at the ends of the range and 5 C steps, longer time steps and KLU in the transients, and a 90 minute limit on the two-pass benches. Three attempts are recorded in the design failures ("CPU of CI").
     - Clean-clone CI run of 7badd8d: 48 min 33 s and 364 min of CPU, not below the 358 min of the review's run; three attempts are recorded, and the README says what holds the CPU. Every row met at 2cef281 is met. At tt the psrr bench lost code 13 (no operating point), so the stretch row has no value there.
   * - 18
     - The buffer was stable only on its resistive load: -9.5 deg with 10 pF alone and 54.1 deg with 10 pF || 200 kOhm at tt, because its class-A output stage had a sink of about IB/8.
     - serious
     - A fixed sink of 1.5 IB and a Miller network sized for the open load with 20 pF (CC 12.2 pF, RZ 19.3 kOhm).
     - stability bench, project row phase_margin_buffer_loads (codes 0 and 15, open and 25 kOhm, 0 and 20 pF, 50 deg): 83.6 deg at tt, 92.4 deg at slow and 74.8 deg at fast, met (clean-clone CI run of 7badd8d). On the specified load the buffer loop reads 104.1, 111.8 and 97.1 deg, against 80.9, 86.8 and 74.3 deg before.
   * - 19
     - The buffer had no current limit: a 1 Ohm short of VOUT to VSS at tt drew 10.3 mA from VDDA through the output PMOS.
     - serious
     - A sense device at 1/64 of the output PMOS against IB/4, mirrored four times into the first stage, limits the output near 24 IB; the fixed sink limits the other direction.
     - short bench, project rows short_supply, short_current (1 mA) and short_recovery (20 us): supply rise 495, 518 and 461 uA, output current 521, 542 and 489 uA, recovery 4.49, 3.54 and 5.55 us at tt, slow and fast, met (clean-clone CI run of 7badd8d).
   * - 20
     - The pending list could take any item that fails, so a buffer that lost its margin on the specified load could stand there while CI printed SIGNOFF OPEN.
     - serious
     - signoff/pending holds only the model row, the model fault, the datasheet and the PSRR stretch row; every other row must be met.
     - Clean-clone CI run of 7badd8d: signoff/pending holds model_agreement, fault_circuit_model, datasheet and psrr_stretch, and katslope fails only model_agreement (55 of 56 items). Clean-clone CI run of 988a59a: signoff/pending holds psrr_stretch alone, and katslope ends in SIGNOFF PASS with 57 of 57 rows.
   * - 21
     - A power-up for each code repeats the slow supply ramp sixteen times, and operating points for the op bench need nodesets from a power-up as long as the transient they replace or from another sample's state, while the supply-current row reads a settled transient.
     - serious
     - Neither saving was taken; the op bench keeps its supply current from a settled transient of every code, and CPU was cut elsewhere.
     - op bench at tt, 30 samples: supply current 129.5 uA from the settled transient of every code, met; every code within 0.953 to 1.042 V at 3 sigma, met (clean-clone CI run of 7badd8d).
   * - 22
     - Attempts timed by CI's wall time are inflated by any other run on the same cores, so three slow attempts could show 30 minutes out of reach when they are not.
     - serious
     - Attempts are measured by CPU (user plus sys), bench by bench, and the wall time comes from the one CI run.
     - design failures, "CPU of CI": three attempts, each bench measured with ``time signoff sim``; the wall time of 48 min 33 s comes from the clean-clone CI run of 7badd8d.
   * - 23
     - A current-limit row read through the 1 Ohm short includes the discharge of the load and Miller capacitance, a mean over the short passes a clamp that lets 10 mA through for a microsecond, only a short to VSS was planned, and the limiter is a loop whose ringing no row saw.
     - serious
     - The buffer's own supply current and its output current are read as their largest values from 200 ns after each short closes, for shorts to VSS and to VDDA on the lightest and the heaviest load, and the post script fails on a current that turns twice by more than 2 % of its peak.
     - tests/short.test (window, largest value, turns, ringing, recovery, each with known answers, both orders and garbled input): passes. short bench: no current turned twice by more than 2 % of its peak at any corner, and the rows of row 19 are met (clean-clone CI run of 7badd8d).
   * - 24
     - The model fault first suggested (one Q2 unit left out, or R2 one unit short) sits in kat_core, which is drawn, so it is a layout slip that LVS catches, and one missing Q2 unit moves the slope by about 0.013 mV/C, which no row catches.
     - serious
     - The model fault is a slip in kat_buffer, which stays schematic: the output device M9 drawn at a quarter of its width (tests/faults/buffer_output_quarter.patch). It moves the output resistance that the model takes, which the project row buffer_output_resistance (10 Ohm, the largest over -40 to 125 C) holds on the short bench buffer_out.
     - buffer_out: 3.59, 2.82 and 5.46 Ohm at tt, slow and fast, met; the fault is caught (faults 3 of 3 in the clean-clone CI run of 988a59a). With the patch applied by hand, buffer_out read 24,069 Ohm at tt (one-off run), because the current limit falls below the load.
   * - 25
     - The model had CODE pins while the logic bench was to drive it from the decoder and the level shifters, whose outputs are SW[15:0]; and its parameters would have been typed in or shared between benches.
     - serious
     - The model takes SW[15:0], and spice/katslope_model.spice puts the decoder's gates and the level shifters (katslope_control, shared with the product's top level) in front of it. The logic bench takes the model's parameters from block runs of its own at tt.
     - logic bench through the model at tt: every code's slope within 0.0024 mV/C of 0.5 + 0.1 x code, VOUT at 27 C within 0.9971 to 1.0025 V, and RST_N low with code 15 equal to code 0 (0.000 mV), so model_mismatches 0 and logic_bench 0, met (clean-clone CI run of 988a59a).
   * - 26
     - A model fitted to the whole-circuit sweep agrees with it within its own line deviation, so even a straight line would meet the 2 mV row.
     - serious
     - Every parameter comes from block runs at the bench's corner: alpha and beta of each code from kat_ladder alone, R2 from kat_core alone, VBE(T) and dVBE(T) from the core loop without the buffer, and the buffer's offset, gain and output resistance from kat_buffer alone. The whole-circuit sweep of codes 7 and 8 is only the reference.
     - model bench, model_agreement (2 mV): 0.189, 0.208 and 0.198 mV at tt, slow and fast, met. tests/model_fit.test (fits with known answers, a doubled curvature, signs, unequal lengths and garbled values): passes.
   * - 27
     - The datasheet and the model work still asked for a buffer range of open to 50 kOhm and 0 to 10 pF and for CI under 30 minutes, against the range the rows check and a CI that already fills 30 minutes.
     - serious
     - The datasheet states the range and the limit that the rows check (open to 25 kOhm, 0 to 20 pF, the short rows), and the model and logic benches may add at most 5 minutes to CI.
     - doc/datasheet.md, operating conditions and rows table from the clean-clone CI run of 988a59a. That run took 42 min 54 s, against 48 min 33 s for the run of 7badd8d without the new benches; they ran for 2 to 5 minutes each beside the others (README, CI time).
   * - 28
     - Supply rejection misses its 45 dB stretch row (35.6 dB at slow, 35.0 dB at fast), because kat_amp's NMOS output stage and Miller capacitors hold VG from VSS, so every mirror PMOS sees VDDA in its VSG and only the core loop's gain at 1 kHz takes it back.
     - serious
     - An amplifier whose output follows VDDA was tried with three output stages. The first reached 52.1 dB at tt, code 15, as a schematic, but none started the core with the present kat_startup, whose kick on VG fights a pull-up referred to VDDA. kat_amp is unchanged and the row stands in signoff/pending with what holds it.
     - psrr bench: 35.36, 35.57 and 34.99 dB at tt, slow and fast, always at code 15, missed (stretch). The attempts with their figures and start-up runs: design failures, "Supply-referred amplifier and the start-up". doc/psrr_vs_frequency.png from the same run.
   * - 29
     - At tt code 13 of the psrr bench found no operating point, and no AC operating point at tt or fast converged by direct Newton, so every one paid for gmin stepping; a sweep at slow with VDDA at 3.6 V lost code 14.
     - serious
     - Two causes found by bisecting the code 13 deck: the 40 dummy npn13G2 units of kat_core's ring, every terminal on VSS, whose inner nodes only gmin holds, now stand-ins that keep their mismatch draws in kat_core's simulated copy; and the decoder's standard-cell inner nets, held by leakage alone, which the nodesets now cover. The sweep's second point at slow fails by continuation for another cause and is not mended.
     - tests/dummy_bipolars.test: passes. core_mismatch sample 1 reads the same dVBE with stand-ins as with the dummies, to 1e-10 V. CI: every figure of every code at every corner, no log holds "Transient op started", no psrr point and no sweep at tt needed gmin stepping, core_mismatch 0.704 mV as before; at fast every stability and psrr point still needs it. The slow sweep at 3.6 V still loses code 14 (crossings, signoff/pending).
   * - 30
     - A code change is not the clean step that the datasheet implied: at tt 0 to 15 overshoots by 100.5 mV and settles to 0.1 % in 11.2 us.
     - serious
     - A code-change bench steps the code pins 0 to 15, 15 to 0 and 7 to 8 on the settled whole circuit with the specified load, and the project row code_change holds the settling to 20 us. The datasheet gives each step's settling and excursion.
     - tests/code_change.test (excursion and settling with known answers, both orders, garbled and missing input): passes. code_change: 11.39, 14.04 and 9.03 us at tt, slow and fast, met; largest excursion 106.7 mV (fast, 27 C).
   * - 31
     - A supply-rejection change in kat_core's mirror would redraw its 81 bipolars, since ngspice draws mismatch in netlist order, while core_mismatch holds only a few percent of margin over 100 samples.
     - serious
     - The supply-rejection attempts went into kat_amp only. kat_core's devices and order are unchanged. The simulated copy's first fix, which dropped the dummies, did move the draws (1.24 mV over 18 samples, design failures), so the stand-ins keep each dummy's draw.
     - core_mismatch: 0.704 mV at tt over 30 samples, as in the run of 988a59a; vout27 rows 0.953 to 1.043 V. The 100-sample record was not rerun, because kat_core did not change.
   * - 32
     - A code-change bench at 27, -40 and 125 C only at tt, slow and fast would miss the slow corner at 125 C, where R3 x CF is longest.
     - serious
     - The bench runs at -40, 27 and 125 C at every corner, as the start-up row does.
     - code_change at nine corner and temperature points: the worst is slow at 27 C, 14.04 us, where the excursion carried by the core current is largest; at slow and 125 C it reads 11.82 us.
