# Design failures

Each failure met while designing katslope, with its cause and fix. Figures are from the schematic unless a note says otherwise.

## Comma-joined bus ports in xschem

The first ladder schematic used one bus pin for SW[15:0]. xschem wrote the subcircuit port as a single comma-joined name, so the SPICE level above could not connect the 16 lines.
Fix: one pin per bit in every leaf cell, typed out by scripts/ladder.tcl.

## Cascode bias that rests at zero

The first core biased the mirror cascodes from a self-biased cascoded copy. That copy has its own zero-current state, which the start-up circuit does not see, because it senses only the bipolar current.
Fix: the cascode bias (M11 into MNB1, MPB) is an uncascoded quarter copy of the mirror, so it runs whenever the mirror runs.

## Error amplifier polarity

With an ideal amplifier in a scratch probe the first polarity (VA on the non-inverting input) drove VG to the rail. The VB node has about 2.8 times the impedance of VA at code 0, so the net loop is negative only when VB drives the input that raises VG.
Fix: VB on INP, VA on INN, in spice/kat_ref.spice.

## File names written by wrdata

`wrdata sweep_code$code.txt` wrote one file with the literal name, overwritten for every code, so the sweep read one code 16 times.
Fix: `{$&code}` in the file name, which the control language substitutes.

## No DC operating point for the whole circuit

The first whole-circuit sweep never finished its first point. Newton, dynamic and true gmin stepping failed, and the log showed "The temperature limiting function received NaN" from the npn13G2 thermal node. With self-heating on, even the transient operating point stopped on "Timestep too small" in Q1 at 125 C and at -40 C.
Fix: the npn13G2 instances carry selft=0. Each unit dissipates under 1 uW, so its self-heating is below 10 mK. The sweep deck selects KLU and sweeps each code from 125 C down to -40 C, so that the operating point is found once, at the hot end (by source stepping), and the colder points follow by continuation. One code then takes about 20 s on one core.

## .nodeset with KLU

Nodesets on the core and amplifier nodes were tried to let Newton converge directly. With KLU, ngspice stopped with "out of memory" after "KLU mode cannot create a new element". ngspice's KLU mode can clamp a nodeset only on a node whose diagonal entry already exists, and two kinds of node have none: the thermal nodes of npn13G2 and rppd with self-heating off, and every net that only resistor terminals touch (the R1, R2 and R3 strings between taps). Without KLU the nodesets were accepted, but Newton still failed with nodesets on the core and amplifier alone.
Fix: see "No operating point for AC and noise at slow and fast". The nodesets now come from a settled power-up transient and sit only on nets that a transistor, a bipolar or a capacitor touches (scripts/netlist.tcl), which KLU accepts.

## Figure names from a floating-point code

The op post script read the code column as 0.0, 1.0 and so on and printed vout_code0.0, which does not match a row's figure name.
Fix: the code is rounded to an integer before it names a figure.

## Temperature steps that fell back to stepping

With selft=0 and KLU, some codes still took minutes: single 5 C steps failed Newton and went through gmin stepping, source stepping and a transient operating point, and once ended on NaN branch currents (code 6). Raising itl1 and itl2 to 500 only made each failed step slower. The idle ends of the R1a and R1b strings below the active tap carry no current and are held only through off switches, which leaves the matrix nearly singular ("singular matrix" on nodes of those strings). Separately, the default reltol of 1e-3 let the solution step by 0.2 mV between neighbouring temperatures.
Fix: the sweep deck sets rshunt=1e12 (under 1 pA at any node) and reltol=1e-5. Code 13 then takes 1,068 Newton iterations and 16 s for the whole sweep, against 3 min before, and its second differences are smooth to 1 uV.

## Device vectors lost at a reset

The sweep saved the mirror branch currents once, before its loop over codes. `reset` drops the save list, so each code's q1_branch and q2_branch held one stale value at every temperature, and the ratio half of the core-running check compared two constants.
Fix: the save list follows every reset, and the sweep's post script fails when a branch current holds one value over the whole sweep.

## No operating point for AC and noise at slow and fast

At tt, the stability, psrr and noise benches found their operating points by gmin or source stepping. At slow (-40 C) and at fast (125 C) every method failed, also with rshunt, and with the buffer, the decoder or the start-up removed. The logs show singular matrices on the idle ends of the R1a and R1b strings below the active tap (for example "check node xladder.a[390]"), which only off switches hold and whose leakage at -40 C is far below gmin, and the R3 units past their vmax during source stepping. Newton from scratch also has to find the core, the start-up and sixteen level-shifter latches at once. ngspice's transient fallback reached the right voltages, but it leaves each bipolar's capacitor companion conductance in the small-signal model (gpi 1.3e-6 S against 2.85e-8 S from a DC solution), which moved PSRR by 1 to 2 dB and the noise by 10 %, so the benches refused it and failed.
Fix: the sweep, stability, psrr and noise benches run in two passes (benches/twopass.tcl). A power-up transient of the whole circuit (benches/powerup.sp: supplies ramp in 10 us, reset at 12 us, each code held 10 us) is sampled just before each code change, and the settled voltages of the nets that a device other than a resistor touches become .nodeset lines. Each code then runs from its nodesets with KLU and with the fallback off. At slow, every operating point of the stability bench converged directly from the nodesets in about 25 Newton iterations, and a whole code (four AC runs) takes about 10 s on one core. At fast, 15 of the 16 psrr operating points converged directly and one by gmin stepping from the nodesets.

## First sweep point away from the corner temperature

The first sweeps from nodesets kept the old direction, from 125 C down, with the power-up at 125 C. At slow, the first point of every code failed direct Newton from the nodesets, and code 9 failed every method. Nodesets on every node of the power-up, with the default solver, converged only through dynamic gmin stepping after 5 minutes. A sweep from -40 C up, with the power-up at -40 C, then failed at code 10 of the fast corner instead. The operating point converged readily only at the corner's own temperature, where the stability and psrr benches found it at every code.
Fix: the power-up runs at the corner temperature, and each code is swept in two legs from the 5 C grid point nearest it, one up to 125 C and one down to -40 C, which the post script joins after checking that both legs solved their shared first point alike (within 0.1 mV).

## Nodesets on every node

Nodesets on every node of the power-up (rshunt gives each one a diagonal entry that KLU accepts) took 889 to 907 Newton iterations and dynamic gmin stepping, about 2 minutes an operating point, against about 25 iterations with nodesets only on the nets that a transistor, a bipolar or a capacitor touches.
Fix: scripts/netlist.tcl picks those nets from the netlist, and only they get nodesets.

## Sweep tolerance and step at slow

With reltol 1e-4 and 5 C steps, every sweep ran, but single points stood up to 0.11 mV off the smooth curve (the tolerance band), so the second difference read 0.15 to 0.19 mV. With reltol 1e-5 the tt and fast sweeps were smooth (at most 0.08 mV, the curvature at 120 C), but at slow a step above 100 C failed every method at codes 4, 6 and 9, also with itl2 at 200 and with 2.5 C steps at code 9.
Fix: reltol 1e-4 and itl2 200, with steps of 2.5 C, of which the post script keeps the 5 C grid. The sweep_kink row allows for the tolerance band (see its reason).

## Steps of 25 mV in the slow sweep

At slow, eleven of the sixteen codes stepped by up to 25 mV between neighbouring temperatures and read 22 to 28 mV of line deviation, while dVBE zig-zagged by 2 to 4 mV and VA - VB stayed smooth. Exactly the codes whose first point had come from ngspice's transient fallback stepped, and the five whose first point converged by stepping were smooth. At 110 C, code 3 read dVBE 74.3 mV in the sweep from 125 C and 71.9 mV from 115 C, against 71.6 mV for a lone npn13G2 pair at 1:8. The fallback leaves a state that the DC continuation carries from point to point. The same happened at fast to codes 1 and 4.
Fix: no sweep point comes from the fallback (see the two items above). The sweep post script prints the largest second difference of VOUT over every code (kink_mv), and a project row holds it.

## Stability bench stops at code 14

After the taps of the last version, the stability bench at tt solved codes 0 to 13 and stopped at code 14, where Newton, gmin and source stepping all failed from scratch.
Fix: the two-pass bench, as above.

## rshunt in the AC benches

rshunt=1e12, which mended the sweep, was added to the stability, psrr and noise decks to help their operating points at slow and fast. It did not help there, and at tt it made the psrr and stability operating points fail as well.
Fix: removed from those decks; only the sweep keeps it.

## Noise bench without an AC source

The first noise deck named VDDA's source as the noise input, but that source had no AC value, so .noise stopped ("has no AC value"), and its save list also hid onoise_total.
Fix: `ac 1` on the supply source and no save list in the noise deck.

## Initial conditions that ngspice dropped

The first start-up-state bench set VA = VB = 0.62 V with .ic. The operating point that holds those values does not converge, and ngspice then drops the .ic silently, so the bench started from the normal state.
Fix: two hv NMOS clamps hold VA and VB at 0.62 V until 30 us and then open in 1 us. A tighter trtol (1) stops some samples from ending on a timestep too small in Q1.

## Operating points by the transient fallback in short benches

The core-mismatch bench took its dVBE from `op`, which under mismatch fell back to a transient operating point that took minutes, was off by up to 0.35 mV and failed outright in one sample. The buffer-only bench's DC sweep did the same at every point at slow.
Fix: the core-mismatch bench reads dVBE at the end of a 40 us supply-ramp transient, and the buffer bench steps INP in 50 mV holds in a transient.

## Start-up timestep at slow, -40 C

After the final taps, the start-up and brown-out benches at slow, -40 C stopped at 3.3 us on a timestep too small in Q1.
Fix: trtol=1, as in the start-up-state bench.

## Decoder netlist at corners of another supply

Rows run across corners with different supplies stopped with "no file build/xschem/kat_decode.spice", and the flow bench found no kat_decode in the file that signoff handed it, which only includes the netlist.
Fix: the kat_decode cell names build/kat_decode.spice as its schematic too, and flow/run.tcl follows .include lines before it checks the ports.

## Mismatch figure that moved with the instance count

A 40/8 mirror, four times the area of the 20/4 devices and still one instance a branch, read 1.033 mV against 1.018 mV with 20/4 over the 30 fixed-seed samples of the core-mismatch bench (`signoff sim signoff/katslope.toml core_mismatch --corner tt`, schematic), although it halves the mirror's share. ngspice takes one random number for each mismatch parameter in netlist order, and none for a parameter whose sigma is zero. Adding an instance, or switching one instance's mismatch off, therefore hands every later device other draws. The earlier bipolar-only estimate of 0.93 mV was made with the MOS mismatch switched off, and so from other draws than the full run.

Summing the unit areas of each sample (ngspice `show` of the area of every npn13G2) gives the bipolar share alone. For seeds 1 to 30, as drawn with the 20/4 and the 40/8 mirror, it is 1.053 mV, against 0.936 mV expected from the kit's 10 % area sigma. What remains, mostly the mirror, was 0.16 mV with 20/4 and 0.08 mV with 40/8, and in those 30 samples it partly cancelled the bipolar share.

Fix: the mirror is built from 10/8 units, four a branch, which keeps the remainder near 0.08 mV and lets M1 and M3 be interdigitated. It reads 0.683 mV over 30 samples and 0.986 mV over 100 samples (`--samples 100`, schematic). The units also move the bipolar draws (0.660 mV alone over seeds 1 to 30, 0.972 mV over 100), so most of the gain at 30 samples comes from other draws, and the margin at 100 samples is small. Sixteen and 128 bipolar units read 0.483 mV over 30 samples and 0.660 mV over 100 samples, but they lower VBE by about 15 mV, which raises the slope error at tt to 0.042 mV/C with the present taps (`signoff sim signoff/katslope.toml sweep --corner tt --samples 0`, schematic). That step waits for new taps.

## Resistor-choice noise from the transient fallback

The first `make choice` run gave 270.3 uVrms at code 15 for rsil units and 256.0 uVrms for rhigh, against 220.5 uVrms for rppd, which looked like extra noise from the larger rsil strings. Its noise deck had left ngspice's transient fallback on. With rsil units Newton, gmin and source stepping all fail at tt, and the noise analysis then ran on the fallback's small-signal model (see "No operating point for AC and noise at slow and fast"). Rerun with a source breakdown, the fallback deck gave the bipolars 144 uVrms (28 % of the noise power) and the start-up circuit 52 uVrms, against 42 uVrms and under 1 uVrms from a DC solution. From a DC solution every type gives 220 uVrms with the same shares, and the density has no peak.
Fix: the choice script runs a power-up transient of code 15 first (supplies and code pins ramped over 10 us, gear, trtol=1), writes its final node voltages with wrnodev, and reads them back as nodesets of the noise deck, which switches the fallback off. It also prints the noise shares by block.

## Stability operating point with rsil units at fast

With rsil units and the taps that `make taps` fitted to them, a clean-clone CI run met every row at every corner except the phase margins at fast, where the operating point of code 13 in the stability bench failed direct Newton, gmin stepping and source stepping from its nodesets. A one-off rerun of that code with rshunt at 1 TOhm reached the point by dynamic gmin stepping in all four AC runs, as did a rerun with the default solver instead of KLU.
Fix: rshunt=1e12 in the stability deck. The next clean-clone CI run (commit a5672d5) met both phase margins at every code and corner.

## Core check on device currents that extraction renames

Every bench checked that the core was running by the ratio of the drain currents of the cascodes MC1 and MC3, read as @n.xcore.xmc1.nsg13_hv_pmos[ids]. Once kat_core is simulated from its extracted netlist, its MOS devices are renumbered and those vectors no longer exist, so every bench would stop with an unknown vector.
Fix: the check now reads node voltages only. Besides dVBE within 10 % of nf kT/q ln 8, VA - VB must lie within 10 mV, which holds only while the amplifier holds the loop. On the schematic at tt this loop error reads -0.10 to -0.13 mV over the 16 codes (op bench as in commit 2d7c26c), and at the slow and fast-low crossings -0.08 and -0.15 mV (buffer bench, commit 6724fb0).

## Via pads under the minimum metal area

The first DRC runs of kat_amp, kat_core and kat_ladder reported M2.d, M3.d and M4.d: stacked vias with 0.3 or 0.36 um pads stay under the 0.144 um2 minimum area of Metal2 to Metal4. In kat_ladder the kit's rsil generator also put a small via1 and Metal2 patch on every resistor head (1939 errors), and the unused lower gate contact of each hv NMOS switch stayed under the minimum even with a 0.6 um extension (0.138 um2).
Fix: every via pad is 0.4 um, the rsil unit is generated with `vias 0` and gets a via1 only where a wire lands, and the switch's gate contact has a 0.8 um Metal2 extension.

## Notches and enclosures in the drawn blocks

- kat_amp, Cnt.c (702 errors): a tap contact painted alone has no Activ margin around its cuts. The tap diffusion is now painted 1 um wide with the contact 0.12 um inside it.
- kat_amp, M2.b: a via pad sat 0.07 um below the jumper that ties a dummy's gate to its drain and source. The jumper now starts 0.1 um below the strip end.
- kat_amp, TM1.a: the 1.5 um strap over the capacitors' top plates narrowed below 1.64 um across the gap between them. It is 2 um wide.
- kat_core, NW.e1: an n-tap in the thick-oxide n-well needs 0.62 um of well around it, and 0.4 um was drawn. The well now extends 0.7 um past the tap strips.
- kat_core, M2.b and M1.b: 0.3 um stubs meeting 0.4 um pads, and the drain-to-gate tie of MPB, left ledges of 0.01 to 0.1 um. Stubs are drawn at the pad width, and one rectangle covers MPB's pad, drain strip and gate pad.

## Magic placement in the layout scripts

- Extra mask shapes given through the MASKHINTS properties came out clipped or empty in kat_amp, because Magic reads their values in the session's units (microns here), not in internal units.
- The rppd cell of RZ landed 0.46 um away from the requested point, while the MOS cells did not. Each new instance is now selected and moved to its intended corner.

## E2 wire of the bipolar array in pieces

The first LVS of kat_core found seven npn13G2 groups where the schematic has two, and DRC found M4.d on the E2 wire. The E2 trunk was drawn only above the R2 link, so the Q2 units of rows 1 to 5 formed a separate net in each row.
Fix: the trunk spans rows 1 to 9 of the array.

## Default solver on the extracted ladder

The extracted kat_ladder holds about 21,700 capacitors, of which 18,500 couple two of its own nets. With them, the op bench of the whole circuit ran for over 16 minutes at tt without finishing on ngspice's default solver, against 2 min 19 s with only kat_core and kat_amp extracted, and the ladder's own DC bench ran for over 10 minutes. With KLU the same op deck took 3 min 17 s, and its VOUT at every code lay within 0.1 mV of the run with only kat_core and kat_amp extracted. The ladder bench took 2 s.
Fix: every transient deck (powerup, op, startup, startup_state, brownout, vddd_late, buffer, core_mismatch) and the ladder bench were given KLU, as the sweep, stability and psrr decks already had. The transient decks went back to the default solver after the CI run in "Operating points lost with every drawn block extracted", when the whole circuit took the schematics again. The ladder bench keeps KLU.
ngspice refuses .noise under KLU ("Noise simulation is not (yet) supported with 'option KLU'"), so the noise bench still needed the default solver, and its run at slow had not finished after 16 minutes.
Fix, second part: the whole circuit took the ladder from build/extracted/kat_ladder_grounded.spice, which scripts/ground_coupling.tcl writes from the netlist of `signoff extract` by moving each coupling capacitor to VSS at both ends with its full value. Every net keeps its total capacitance, and signoff checks that the file matches the schematic and holds at least half of Magic's capacitance. The ladder's own configuration still judges Magic's netlist as extracted. The noise bench at slow then took 1 min 5 s and read 171.68 uVrms, the same as on the schematic. The whole circuit went back to the schematics for a while (next entry) and takes this file again since.

## Operating points lost with every drawn block extracted

The clean-clone CI run of commit 6c2e02f simulated kat_core, kat_amp and kat_ladder from their extracted netlists in the whole circuit, with KLU in the transient decks. Three runs stopped, so their rows had no figure:
- the slow sweep at code 1, where the first point converged but a later one did not, after a singular matrix at the bulk node of the drawn ladder switch x5 and failed gmin and source stepping;
- psrr at fast, code 13, whose operating point failed from its nodesets;
- mismatch sample 6 of the op bench at tt, on a timestep too small at 4.8 us of the supply ramp, in one npn13G2 of the extracted core.
The three blocks passed their own configurations in the same run.
We then tried the whole circuit with kat_ladder's schematic and kat_core and kat_amp extracted, with the default solver in the transient decks. One-off runs gave psrr at fast every operating point (35.7 dB) and op at tt six mismatch samples (every code within 0.964 to 1.026 V at 3 sigma of six samples), but the slow sweep lost code 3, again after a singular matrix at the bulk node of a ladder switch (ST[14]) and failed gmin and source stepping.
Cause: `signoff extract` writes each npn13G2 of kat_core with its geometry only (`npn13g2 nx=1`), so the kit card's default selft=1 came back with its thermal node, which the schematic's instances switch off (see "No DC operating point for the whole circuit"). The powerup logs of the failed runs open with "The temperature limiting function received NaN", and the singular matrices named after it (ladder switch bulk nodes, the core's thermal node x180.t) follow from that NaN. A one-off slow sweep of code 1 with kat_core's npn13G2 units back at selft=0 read no NaN and no singular matrix.
Fix: the whole circuit takes kat_core from build/extracted/kat_core_selft.spice, which scripts/no_selfheat.tcl writes from the netlist of `signoff extract` by adding selft=0 to each npn13G2 instance, and the ladder from the grounded netlist of the entry above. kat_amp is signoff's extraction as it is. The whole circuit simulates all three drawn blocks extracted again.

## AC operating points and a start-up sample with every drawn block extracted

With the three drawn blocks extracted and kat_core's self-heating off again, a run of signoff/katslope.toml on commit b260cf8 with the changes of the entry above (55 min 54 s on 8 cores) met every sweep row at every corner, but lost three figures:
- stability at tt, code 5, and psrr at tt, code 12: from the same nodesets, Newton, gmin and source stepping all failed at ngspice's default reltol of 1e-3;
- startup_state at slow, sample 2: a timestep too small in a Q2 unit of the extracted core, 3.3 us into the supply ramp.
Rerun alone, both AC points converged by dynamic gmin stepping with reltol at 1e-4, the sweep's value, and not with itl1 raised to 500 at 1e-3. At reltol 1e-4 the stability bench then gave every code at every corner, but psrr lost code 0 at tt and code 15 at fast; with rshunt=1e12 added (1 TOhm from every node, as the stability and sweep decks already had) those two and the earlier two converged by gmin stepping. The start-up sample ran with rshunt=1e12 and recovered in 7.13 us, against 7.41 us for sample 3 without it.
Fix: the stability and psrr decks solve at reltol 1e-4, psrr and startup_state add rshunt=1e12. The clean-clone CI run of commit e848783 then gave every row of the whole circuit a figure at every corner, with the three blocks extracted, and no judged log held "Transient op started".

## Time of CI with every drawn block extracted

The sweep, stability and psrr benches each ran the same power-up transient of 180 us at every corner, about 7 to 12 minutes each with the extracted blocks, before their own runs.
Fix: benches/twopass.tcl keeps each power-up's nodesets under a key of the corner header, the cells (without comment lines), the deck and the codes, in build/powerup/. The first bench of a corner runs it, and the others wait for it and take its nodesets (powerup_cached.txt in their folder says from where). A power-up that fails leaves nothing behind. The rule script runs on the three layouts at once. The clean-clone CI run of commit e848783 took 63 min 17 s, against 63 min 44 s for that of 6c2e02f, in which three benches had stopped early; it was still over the 30 minute aim, because the 31 op runs and 60 startup_state runs of the whole circuit with the extracted ladder took most of the katslope configuration's 52 minutes.

## Wire loads in the drawn blocks' LVS

With the whole circuit back on the schematics, the estimated wire loads went back into kat_core, kat_amp and kat_ladder, as the specification asks of a simulated schematic. signoff's LVS then refused all three blocks: "the schematic holds ideal elements, which can't be drawn" (the cparasitic instances).
Fix, first: `make netlists` also wrote build/lvs/CELL.spice, the xschem netlist without its cparasitic lines, for the three block configurations. Fix, last: once the whole circuit simulated the three blocks extracted again (entry above), their schematics lost the estimated wire loads, and every configuration compares the layouts with the xschem netlists themselves.

## Default solver in the long transients

With selft=0 back on the extracted core, the transient failures that had sent the transient decks back to ngspice's default solver (see "Default solver on the extracted ladder") were gone, and the default solver made the op and startup_state runs, and the power-up of the two-pass benches, the longest part of CI.
Fix: the powerup, op and startup_state decks select KLU. Side by side on the extracted blocks, the op run at tt took 203 s against 281 s with the same VOUT at every code, slow startup_state sample 2 took 60 s against 71 s with the same recovery time, and the slow power-up took 2.5 min with every node at the sample times within 0.2 uV of the default solver's. The rule script runs beside the sign-off runs. The clean-clone CI run of commit 0d10725 took 48 min 7 s, against 63 min 17 s for that of e848783, with the same figures but for the slow sweep's line deviation over every code (1.312 against 1.309 mV) and largest second difference (0.105 against 0.121 mV). It is still over the 30 minute aim; the run of f7bce94, with the same figures, took 46 min 7 s.

## Power-ups shared between benches

The power-up store of "Time of CI with every drawn block extracted" let one bench take the nodesets that another bench had left in build/powerup/. A state that one run leaves for another can stand in for a run that was never made, at another corner, sample or fault rerun, and no report would show it.
Fix: every two-pass bench runs its own power-up in its own run folder (benches/twopass.tcl), and the store, its lock and its five tests are gone. One test checks that a power-up that ngspice refuses fails and leaves no nodesets.

## Every operating point by gmin stepping

With the three drawn blocks extracted, no AC or sweep operating point at tt or fast converged by direct Newton from its nodesets. The first iteration stopped on a singular matrix at an inner node of a ladder switch (x5, #BI). With rshunt at 10 GOhm the matrix was no longer singular, but Newton still did not converge in 1,000 iterations, nor from nodesets of an operating point that had converged, nor with nodedamping, nor on the default solver. Source stepping alone stopped on a NaN at VDDA. Each point then took about 1,400 iterations of dynamic gmin stepping (30 s at tt, code 8), most of them in failed gmin steps of 200 iterations each, and every AC analysis of the stability bench solved its point again.
Fix: the sweep, stability and psrr decks set itl2=20 and gminfactor=100, so a failed gmin step costs 20 iterations and a good one divides gmin by up to 100. The same point took 517 iterations. At slow most points converge by direct Newton from the nodesets: in the clean-clone CI run of 7badd8d, 8 of the 80 stability points and none of the 16 psrr points needed gmin stepping there, against all 80 and 16 at fast.

## Sweep steps and legs

Each step of the temperature sweep changes the temperature of every device, about 0.5 s of CPU whatever the step, and the Newton iterations themselves took under a fifth of the sweep's time at slow (484 iterations for 67 points in 45 s). The sweep stepped by 2.5 C to keep a 5 C grid, a choice made when reltol was 1e-5, and at slow and fast it solved a leg of one point at the end of the range with a full operating point of its own.
Fix: the legs step by 5 C, the grid of the figures, and a corner at an end of the range runs one leg. At tt the sweep took 1,225 s of CPU against 1,558 s, and the line deviation at codes 7 and 8 moved by 6 uV.

## Steps in the transient benches

The op bench spent most of its steps in the 5 ns after each code edge, about 100 a code, whatever the largest step: 1 us instead of 100 ns saved 11 %. Code edges of 20 ns instead of 2 ns took 2,304 steps against 2,153. The ladder's 40,000 extracted capacitors merged into one a net (3,200) gave 2,192 steps and the same CPU.
At reltol 1e-3 the op run at tt took 65 s against 113 s, with VOUT within 0.12 mV and the supply current within 1 nA at every code, but 3 of its 30 samples stopped on a timestep too small in a core npn13G2 unit 4.2 us into the supply ramp. startup_state at 1e-3 stopped the same way at slow, sample 1, as the clamps opened (node xshift0.q), and the power-up of the noise bench at slow, 3.3 us into the ramp.
With steps of up to 1 us at reltol 1e-4, 2 of the 30 samples stopped the same way 2.8 us into the ramp (samples 18 and 25); both ran with 100 ns.
Fix: the op deck keeps its steps of up to 100 ns at reltol 1e-4. The startup, brownout and vddd_late decks take KLU, reltol 1e-3 and steps of up to 1 us, and ran at every corner that their rows name. The startup_state deck takes steps of up to 1 us and a record that ends 25 us after the release, at reltol 1e-4. The power-up stays at 1e-4.

## Buffer stable only with its resistive load

The buffer's output stage was a class-A PMOS (M9) whose only sink was a quarter-size NMOS on the bias line, about IB/8, so with no load current M9's transconductance and the output pole collapsed. On the whole circuit at tt the buffer loop read -9.5 deg with 10 pF alone and 54.1 deg with 10 pF || 200 kOhm.
Fix: M10 sinks a fixed 1.5 IB (six units) whatever the load, and the Miller network is sized for the open load with 20 pF: CC 12.2 pF and RZ 19.3 kOhm. The stability bench holds the buffer loop at codes 0 and 15 on an open and a 25 kOhm load, each with 0 and 20 pF, in the row phase_margin_buffer_loads.

## Nulling resistor for the lowest bias

A 39 kOhm nulling resistor, chosen to keep the zero in the left half-plane at the lowest IB, put it near the unity-gain frequency at IB = 16 uA, where the margin fell to -28 deg (buffer loop bench).
Fix: 19.3 kOhm with CC raised to 12.2 pF.

## No current limit on the output

With VOUT shorted to VSS through 1 Ohm at tt, code 8, VDDA supplied 10.3 mA through M9.
Fix: a sense PMOS (MS, 6/3, 1/64 of M9) feeds node S against a sink of IB/4 (MREF). Above about 16 IB in M9, the excess flows into MD and is mirrored four times into PC, so M8 lifts X and M9 settles near 24 IB, 461 to 518 uA over the corners (short bench, code 0). The sink side needs no limit, since M10 is a fixed current.

## Current limit too slow

A first limit with a 1:2 mirror settled in about 0.5 us, while the Miller capacitor pulled X down at the short, so M9 carried 1.01 mA 200 ns after the short closed.
Fix: the 1:4 mirror and the lower limit above.

## Short switch in the short bench

An ngspice switch with a 10 ns edge stopped on a timestep too small at the buffer's tail node, and a conductance ramped linearly stopped at fast as the short to VSS opened.
Fix: each short is a conductance that sweeps from 1 pS to 1 S in equal steps of its logarithm over 50 ns.

## Buffer loop bench from scratch

The buffer loop bench (kat_ref and kat_buffer, outside CI) found no operating point from scratch at tt, by gmin or by source stepping.
Fix: each code first powers up in a transient, whose end state gives the nodesets of the AC deck, which runs with the fallback off.

## Current limit and the whole-circuit operating point

With the current limit in, the stability bench found no operating point at tt, code 0 (codes 1 and 3 with an earlier sizing of the limit), while the buffer without the limit converged from the same nodesets. The deck then used ngspice's default gmin stepping (itl2 of 50, gmin divided by up to 10).
Fix: the gmin stepping of "Every operating point by gmin stepping" (itl2=20, gminfactor=100) converged at every code at tt with the limit in.

## PSRR operating point at tt, code 13

In the clean-clone CI run of commit 7badd8d the psrr bench at tt found no operating point at code 13 from its nodesets, by Newton, gmin or source stepping, with itl2=20 and gminfactor=100 (see "Every operating point by gmin stepping"). The same code had converged by gmin stepping with ngspice's default itl2 and gminfactor before the buffer's redesign. The stretch row psrr_stretch therefore has no value at tt; it gates nothing and stands in signoff/pending.
Not mended: code 13 at tt failed the same way in the clean-clone CI run of commit 988a59a and was not run alone. `signoff sim signoff/katslope.toml psrr --corner tt --samples 0` on commit 76a4508 lost code 13 again, while the other codes gave 35.36 dB (code 15) to 40.12 dB (code 0), kat_core, kat_amp and kat_ladder extracted. The paths that set PSRR were broken down since (the PSRR paths note, at codes 0 and 15), and the stretch row stays unmet at every corner where it has a value.

## CPU of CI

The review of main measured 358 min of CPU (user) in the clean-clone CI run of commit 2cef281, which took 47 min 55 s, against a target of 180 min. Each attempt was measured with `time signoff sim signoff/katslope.toml BENCH --corner C` (user plus sys), on a machine that other runs shared, so single figures carry about 20 % of load.

| attempt | change | measured |
|---|---|---|
| 1 | own power-up for every two-pass bench; itl2=20 and gminfactor=100; one sweep leg at the ends of the range; steps of up to 1 us and reltol 1e-3 in the transients; the load grid added to stability | sweep at tt 1,558 s (1,796 s before) and at slow 955 s; stability at tt 1,637 s with the grid; op at tt 65 s a run against 113 s, but 3 of 30 samples failed, and the noise power-up failed at slow, so op and the power-up went back to reltol 1e-4 |
| 2 | sweep legs on the 5 C grid | sweep at tt 1,225 s |
| 3 | op back to steps of 100 ns after 2 of 30 samples failed with 1 us; a 90 minute limit on the two-pass benches, after signoff stopped stability and sweep at 30 minutes with every bench of the configuration started at once | clean-clone CI run of 7badd8d: 364 min of CPU, 48 min 33 s |

Per bench, from the runs of all corners of each bench with three benches side by side: stability 4,986 s (attempt 1 with the power-up at 1e-3), startup_state 4,528 s (30 samples at each of tt and slow), op 4,612 s for 31 runs with 1 us steps, startup 504 s, short 499 s, flow 124 s, noise 92 s, lvlshift 54 s, logic 7 s. With every run of the configuration started at once, each ngspice run takes more CPU than alone (an op run 149 s against 100 to 113 s), and that load is part of the 364 min.
What holds it: the 80 AC analyses of the stability bench at tt and at fast, each with its own gmin-stepped operating point (direct Newton does not converge from the nodesets there), the 31 op and 62 startup_state transients of the whole circuit with the extracted ladder, which keep their steps for the samples that failed with longer ones, and a power-up for every two-pass bench. The CPU did not fall below the 358 min of the review's run, and the rows, corners, samples and grids are all kept.

## Core loop without its switch lines

The first core-loop run of the model bench (kat_ref without the buffer, tt) read VTAP at 72 mV and a loop that ran with every R1 string open. Its DC sweep included the switch sources of its power-up, whose pwl starts at 0 V, and a pwl source gives its value at time zero in a DC analysis. The core still passed the running-core check, because Q1 and Q2 alone hold dVBE.
Fix: the DC decks get their own switch sources at a fixed level (model::switchSources with ramp 0), and the power-up keeps the ramped ones.

## Amplifier offset read as dVBE

With VBE taken as VA and dVBE as VA - VE2, the ladder's ratios predicted VTAP 1.1 to 1.6 mV low at tt, codes 7 and 8, over -40 to 125 C. The loop holds VB, not VA, at the tap that sets the current: VA - VB is -85 to -140 uV there, and beta (about 11) carries it into VTAP.
Fix: the model's VBE is VB and its dVBE is VB - VE2, the voltage across R2. The ratios then give VTAP within 7 uV of the core run at every point (one-off check on the tt run of the model bench).

## Buffer offset counted with its load

The model bench met the 2 mV row at tt with 0.26 mV, but the buffer's offset had been read with the 50 kOhm load on, and the model's output resistance then drew on its own load a second time.
Fix: the offset is referred to no load (the run's offset plus the output resistance times the load current that the deck measures), which gave 0.19 mV at tt (`signoff sim signoff/katslope.toml model --corner tt`).

## OSDI terminals on one node

The model read 0 V at its output with every unused switch line tied to ground: ngspice 45 gave an OSDI device with several terminals on one node no voltage on them, so no switch weight rose.
Fix: every switch line of a model deck has a node and a source of its own (benches/model_run.sp says so beside the instance).

## Integer division in the model fit

The first tests of scripts/model_fit.tcl solved a 2 x 2 system with integer entries to a wrong answer and did not find a singular matrix, because Tcl divides integers as integers. The bench itself fitted doubles and was not affected.
Fix: the solver takes every entry as a double; tests/model_fit.test keeps integer systems with known answers.

## PSRR paths bench after the top level moved

Once the decoder and the level shifters moved into katslope_control, `make psrr-paths` at tt stopped at code 15 with no operating point. The bench's own copy of the top level still placed them directly, so the nodesets of the product's power-up named nets (xdut.xcontrol...) that the copy did not have, and the shifters' latches started from nothing.
Fix: the copy instantiates katslope_control as the product does; `make psrr-paths` on commit 70c8228 then printed every figure of the earlier runs again.

## Code-change bench at reltol 1e-3

The code-change bench first took the start-up deck's solver settings, reltol 1e-3 with steps of up to 1 us. Its 0.1 % band is about 1 mV, and at slow and 125 C those settings read the excursions of the steps 0 to 15 and 15 to 0 at 8.3 and -9.7 mV, against 7.1 and -7.7 mV at reltol 1e-5 with steps of up to 100 ns. The step 7 to 8 overshoots there by about the width of the band, so its settling read 4.6 us against 1.5 us. reltol 1e-4 with 1 us steps still read the excursions 0.3 to 0.5 mV high and the settling of 0 to 15 0.17 us early.
Fix: the deck solves at reltol 1e-4 with steps of up to 100 ns, which lay within 0.01 us and 0.03 mV of the reference, at 84 s of CPU a run against 38 s at 1e-3. The runs were one-off copies of the deck that `signoff sim signoff/katslope.toml code_change --corner slow --samples 0 --at temp=125` wrote, kat_core, kat_amp and kat_ladder extracted.

## Code-change bench at slow, -40 C

With reltol 1e-4 and steps of up to 100 ns, the code-change run at slow and -40 C stopped on a timestep too small in a core npn13G2 unit (x60) 3.5 us into the supply ramp, while the runs at 27 and 125 C finished. The failure is the one that startup_state met at slow, sample 2 (see "AC operating points and a start-up sample with every drawn block extracted").
Fix: rshunt=1e12, as startup_state has. The ramp then ran at slow and -40 C, and the figures at 125 C moved by under 0.01 us and 0.03 mV. Steps of up to 50 ns without rshunt also got past the ramp in a one-off run (41 s of CPU for the first 30 us, against 37 s with rshunt), and rshunt was kept as the fix that the project already uses for this failure.

## Operating points that only gmin stepping reached

At tt the psrr bench found no operating point at code 13, by Newton, gmin or source stepping, in the clean-clone CI runs of 7badd8d and 988a59a and again in `signoff sim signoff/katslope.toml psrr --corner tt --samples 0` on commit 76a4508. With ngspice's default itl2 and gminfactor the same deck converged by dynamic gmin stepping in 13 s, so the settings of "Every operating point by gmin stepping" decided which points were lost. The cause lay earlier: direct Newton failed at nearly every point, so every point depended on gmin stepping.
We bisected on copies of the code 13 deck, with kat_core, kat_amp and kat_ladder each extracted in turn and the rest schematic. With kat_amp or kat_ladder extracted, direct Newton converged in under 4 s. With kat_core extracted it did not, and it still did not from nodesets of all 5,300 outer nets at the converged solution. The extracted core holds 46 dummies that the schematic does not have, each with every terminal on one rail: the 40 npn13G2 units of the array's ring on VSS, two rsil units on VSS and four PMOS on VDD. At zero bias the inner nodes of the dummy units are held by the junctions' gmin alone. Without them, direct Newton converged in 2.7 s at code 13 with every block extracted, and the rejection read 35.9195 dB, as by gmin stepping.
Codes 0 and 12 still went to gmin stepping. The nodesets held 170 nets and left the inner nets of the decoder's standard cells to Newton, because the cells come with the corner header, which the nodeset list did not read. Between the off transistors of a stack those nets are held by leakage alone, and the operating point moved them by up to 0.57 V from the power-up's value. With the decoder's 48 inner nets added, code 0 converged by direct Newton in 2.1 s. Adding the ladder's resistor-only nets instead took 108 s by gmin stepping.
Fix, first: make wrote kat_core for the whole circuit without the 46 devices that have every terminal on one net, and benches/twopass.tcl reads the header with the netlist, so the standard cells' inner nets get nodesets too. The psrr bench at tt then solved every code by direct Newton and took 3 min 24 s of CPU against 5 min 51 s, and the stability bench at tt every point but 8 of the 24 at codes 0 and 15, whose load grid differs from the power-up's load, with the margins of the CI run of 988a59a to their printed digit.
That copy moved the mismatch samples, because ngspice draws mismatch in netlist order and the dummies draw too. core_mismatch at tt read 1.24 mV over its first 18 samples against the 1.0 mV row (0.704 mV over 30 samples in the CI run of 988a59a), and sample 1 read dVBE 55.10 mV against 54.41 mV with the dummies in.
Fix: scripts/dummy_bipolars.tcl puts a stand-in in place of each of the 40 dummy npn13G2 units. It draws the unit's area mismatch as the kit's card does and spends it on a resistor with both ends on one net, and the other six dummies stay. Sample 1 then read the same dVBE as with the dummies in, to 1e-10 V, and the operating point of the psrr bench at tt, code 13 converged by direct Newton in 3.5 s. A stand-in whose draw no element used read 54.28 mV, not the value with the dummies in.
Not mended at fast: `signoff sim signoff/katslope.toml stability --corner fast --samples 0` with the stand-ins still solved every one of its 80 points by dynamic gmin stepping (18 min of CPU), with the margins of the CI run of 988a59a to their printed digit. At slow the psrr and noise benches solved every point by direct Newton.

## Second point of a temperature sweep at slow, 3.6 V

A sweep at the slow corner with VDDA at 3.6 V (`signoff sim signoff/katslope.toml sweep --corner slow --samples 0 --at vdd=3.6`, commit 7d46728) lost code 14: after the first point at -40 C, dynamic gmin, true gmin and source stepping all failed, and the ladder's rsil units printed 35,224 warnings that V(i1,c) exceeds vmax. Every other code of that run also went through gmin stepping once.
On copies of the code 14 deck, an `op` at -40 C and one at -35 C each converged by direct Newton from the nodesets in under 4 s, and so did a DC sweep of one point (`dc temp -40 -40 1`). A DC temperature sweep of two points did not: the second point failed by continuation and went to gmin stepping, also with a step of 0.01 C, with itl2 of 3, 6, 50 or 200, rshunt of 1e9 or 1e10, gmin of 1e-10, reltol 1e-3 and on ngspice's default solver. The same happened with every block from its schematic, so the drawn blocks do not cause it. A chain of `op` analyses from -40 C stopped at -30 C. At tt the legs of code 8 continued from their first points without gmin stepping.
A likely cause, read in ngspice's source (dctrcurv.c and the OSDI loader) and not tested: an OSDI device takes its limiting history from the current state vector, which the sweep rotates, so at the second point it holds a state from before the sweep. The kit's MOS and resistor cards are OSDI devices. A DC sweep of RST_N over four points at -40 C before the temperature sweep, which fills those vectors, did not help either.
Not mended: with itl2 at ngspice's default of 50 the same sweep lost code 0 instead of code 14, so the sweep deck keeps itl2=20, which the clean-clone CI runs pass at the locked corners. The case stands in signoff/pending and in the crossings (slow_high).

## Supply-referred amplifier held VG at VDD without bias

The first supply-referred amplifier (see "Supply-referred amplifier and the start-up") drove VG from a PMOS common-source stage M6 whose source sat on VDD. With IB at zero its gate X floats, and the operating point solved from the nodesets of the product's power-up landed on the zero-current state with X at 1.4 V and VG at VDD, held there by M6 at 1.9 V of VSG.
Fix in that amplifier: M6 reached VDD through a PMOS switch gated by PB, which is open while IB is zero. The same operating point then found the running core.

## Supply-referred amplifier closed a second loop through IBA

With the first supply-referred amplifier, the core loop had 37.4 deg of margin at tt, code 15, against 99.4 deg with the present amplifier, and its phase fell from -109 deg at 158 kHz to -183 deg at 891 kHz. IBA is a copy of the mirror current, so it follows VG. The second stage's sink (M7, 1.25 IB from the IB diode) then pulls less when VG rises, which lifts VG further, a positive loop of about 50 uS that the present amplifier does not have, because its IB-derived device on OUT is a pull-up.
Fix in that amplifier: the sink gates sit behind a low-pass filter from the IB diode (a long NMOS channel with its gate on VDD, about 0.7 MOhm, and a 16/16 NMOS capacitor with the M7 gates). With an ideal 1 MOhm and 1 pF the core loop had 84.7 deg at tt, code 15 (85.3 deg with 3 MOhm and 0.4 pF).

## Supply-referred amplifier and the start-up

We tried to lift the PSRR row (45 dB, stretch) with an amplifier whose output is referred to VDD, so that VG follows VDD at 1 kHz and the mirror sees no change of VSG. The first stage was the same in each attempt: the PMOS input pair folded into NMOS cascodes (10/1) over sinks of IB (four 4/12 units a side), a PMOS mirror load (two 20/4 units a side) and the cascode bias from a 2/16 diode at IB/4. In small signal it works. With the amplifier of attempt A as a schematic (before its IB filter, RZ 23 kOhm) and kat_core and kat_ladder extracted, the rejection at tt, code 15 rose from 35.4 dB to 52.1 dB, close to the buffer path alone (-51.2 dB in the PSRR paths note).

None of the three output stages below started the core reliably with the present kat_startup, so kat_amp was left as it is. The figures come from one-off runs on the cells netlist that `signoff sim signoff/katslope.toml psrr --corner tt --samples 0` wrote on commit 76a4508, with kat_amp replaced by the attempt's schematic: copies of benches/psrr.sp and benches/stability.sp at code 15 from that run's nodesets, copies of benches/kat_amp_loop.sp for the follower margin (IB 6.4 uA, but 4.5 uA at slow), and a 40 us transient of the whole circuit with the supplies ramped over 10 us as in benches/powerup.sp and the code pins held at 15 or 0.

| attempt | output stage | follower margin, tt / slow / fast | core loop at tt, code 15 | start-up at tt |
|---|---|---|---|---|
| A | M6 (five 20/4 units, 1.25 IB) from VDD through a PB-gated switch (four 36/2), M7 sink behind the IB filter, RZ 31 kOhm, CC 8.1 pF | 80.8 / 76.7 / 66.3 deg, drawn and extracted with `signoff run signoff/kat_amp.toml` on commit de3436e with the attempt in the working tree (DRC clean, LVS matched, IB 6.4 uA at every corner) | 84.7 deg with an ideal 1 MOhm, 1 pF filter and RZ 23 kOhm | code 15 settled after two kicks, 19 us after the ramp began; with the drawn attempt extracted, `signoff sim signoff/katslope.toml op --corner tt --samples 0` on the same tree found the core off at every code and the noise bench at slow found no operating point after its power-up |
| B | as A, with the pull-up bounded: a PMOS cascode (two 5/8) in M6's drain, gated from a 2/16 diode at IB/4, limits M6 to 2.5 IB; a variant with 1.5 IB against a 0.75 IB sink | 65.4 / 72.8 / 71.1 deg (2.5 IB), 68.0 / 74.8 / 54.5 deg (1.5 IB), schematic | not run | both held VA and VB near each other at 0.3 to 0.6 V with the kick off, M6 in its triode region and X winding down; an NMOS from VDD to X, gated by M6's drain, did not stop it |
| C | M6 into an NMOS mirror that pulls OUT down, with the PB pull-up of 1.25 IB of the present stage, CC into the fold node FP or the diode node D | crossed 0 dB last at 3.3 to 4.6 MHz with -203 to -235 deg at every corner, unstable, schematic | not run | not run |

- A start-up that kicks VG must overpower the amplifier's pull-up, because the core also rests with VA = VB and the bipolars off, and a linear amplifier holds that state. With a 2/20 kick device in place of the 2/0.5 (a trial copy of kat_startup), attempt A started at code 15 after one kick but held code 0 at VA = VB = 0.19 V against the kick.
- The present amplifier pulls VG up only with its PB source of 1.25 IB, which is small while the core is nearly off, and its M6 turns off while the kick holds VG down. A PMOS stage referred to VDD pulls up without a bound set by its bias, and while the kick holds VG down the Miller capacitor drags X down with it, so M6 throws VG towards VDD when the kick lets go and the core goes off again.
- Bounding that pull-up (attempt B) takes the second stage out of the Miller loop whenever the bound acts, and the loop then stalls. An output stage with a bounded pull-up and a non-inverting path from X (attempt C) leaves no inverting node for a Miller capacitor, and the fold and diode nodes are too high in impedance (10 to 30 kOhm) to carry the compensation current.

What holds the row: the start-up. We expect a supply-referred amplifier to need a start-up that does not fight it, for example one that also holds X through a port of kat_amp, or one that injects a bounded current into the core rather than pulling VG down. Either is a change outside kat_amp, and kat_startup was not changed.
