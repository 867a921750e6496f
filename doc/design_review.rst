=====================
Pemcas design review
=====================

The plan was reviewed against the specification before design work, and each finding was worked through a concrete case at the worst corner. The table below keeps the result, with the fix and the bench or run that covers it. Rows R1 to R11 come from the review of the plan, rows C1 and C2 from a second review of it, rows R12 to R17 from the review of the boosted design that followed the first-cut measurements, rows V1 to V8 from runs of the first release off its characterisation bench, rows R19 to R21 from the review of the plan that answers them, and row D1 from a check of the datasheet against the benches. Figures in the fix column come from ``signoff run signoff/pemcas.toml`` at commit bdefe28 on the schematic, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Amplify-state benches that close the DC loop by an inductor to the summing nodes force the input common mode to VOCM, which puts the input pair in triode at most corners.
     - serious
     - Only the differential DC loop is closed, through an inductor and a level shift of V(VICM) minus the output common mode, refined over five operating points. Each bench prints input_cm_error_mv and its post fails beyond 5 mV.
     - gain, loop, swing and noise benches at every corner; tests of the input-cm limit in both signs
   * - R2
     - With Vds fixed at 0.13 V the tail margin is at most 29 mV at tt, because PSP's vdss never falls below 3.912 kT/q.
     - serious
     - Every quiescent Vds is vdss plus 50 mV plus three sigma of its node. The tail, input-drain and load-drain levels are drops on rppd of a current that mixes the self-biased PTAT current with a Vgs/R current (R13). sat_margin_mv is PSP's vsat over every OTA device, with the device count taken from the cells that the run simulated, so that a drawn block counts its fingers and passes over its shorted dummies. The least margin at tt is 60.5 mV.
     - gain bench, saturation_tt at tt; mismatch_yield at ss_cold and ss_hot
   * - R3
     - Replica legs rescaled by MODE twice run at 1/13.7 of the core density in slow mode, and a constant-gm core that sets cascode gates drifts with the resistor corner.
     - serious
     - MODE acts once, in pemcas_tail. The Vgs terms of VICM and VCP come from replicas on LEG, and the self-biased core adds only resistor-ratio margin levels. VDN replaces VCN and carries no DC current. The leg cascodes sit on VICM at the input pair's density, so the legs hold their ratio to the tail in both modes.
     - gain bench in slow mode at every corner
   * - R4
     - The common-mode loop crossed above the VCMFB pole, leaving 20 to 44 degrees.
     - serious
     - The difference pairs run in moderate inversion (9 um by 0.5 um), one third of each load is controlled, and k is 2. The least CM margin over the corners is 52.7 degrees (ff_cold slow), against 45.
     - loop bench, cm_phase_margin, both modes, every corner
   * - R5
     - Static CMFB demand of 1 to 3 % of the load current moves the output common mode 50 to 85 mV at the swing ends.
     - serious
     - Every NMOS mirror leg sits under a cascode at the core tail's Vds, the VBP reference under a replica of the PMOS cascode on VCP, and the CMFB tails take their bias from a replica at their own Vds (design note on the CMFB tail reference). startup_state is at most 4.3 mV over the corners. cm_shift_mv is printed by the swing bench.
     - startup_state; swing bench cm_shift_mv at ss_cold
   * - R6
     - settle_ns had no defined final value or numerical floor.
     - serious
     - Final value is the mean of the last 20 ns of an amplify phase of eight times the limit. Settling runs from the source edge to the last exit from 0.1 % of it. The deck runs at reltol 1e-5.
     - settle bench; pytest cases on RC steps of both signs and on garbled waveforms
   * - R7
     - Margins of exactly 50 mV against 2 to 4 mV of mismatch pass one sample in sixteen.
     - serious
     - Every margin level lies 60 to 65 mV above its device's vdss at both slow corners, the input pair's 67 to 69 mV in fast mode, because its node has 5.2 mV of sigma through the boosters (design notes on the input pair margin and on the bias margins). Over 40 samples the least margin at mean less 3 sigma is 54.8 mV (ss_cold) and 51.2 mV (ss_hot) in fast mode and 56.9 and 58.7 mV in slow mode, and mismatch_yield is 1 at both slow corners in both modes (``signoff run signoff/pemcas.toml -j 8`` at commit 63410dc, core and CMFB extracted).
     - mismatch_yield and saturation_spread, 40 fixed-seed samples at ss_cold and ss_hot
   * - R8
     - At ss, -20 C and 1.08 V a reset gate passing 0.6 V conducts only in subthreshold.
     - minor
     - PMOS-led transmission gates, 16 um by 0.25 um, sized so that the kick of the source edge clears within the reset at ss_cold (design note on the reset gates). Their capacitance is part of the feedback factor. closed_gain is 1.9962 to 1.9995 over the corners.
     - settle bench at ss_cold
   * - R9
     - A MODE change while running leaves the outputs at a rail for about 1 us, and a floating MODE leaves the switches half on.
     - minor
     - A weak pull-down (0.15 um by 10 um) selects slow when MODE floats. A change while the stage runs spoils only the amplify phase that it cuts, by up to 12.9 % at ss_hot from slow to fast, and the first phase after the following reset ends within 0.055 % of its steady value at tt, ss_cold and ss_hot in both directions, so the recovery is 0.707 us from the edge. TAIL is the slowest bias node, within 1 mV after at most 2.74 us (``make mode-change`` at commit 746d6ca).
     - mode_change bench, stretch records at tt, ss_cold and ss_hot, outside CI
   * - R10
     - An input pair at L of 1 um has 0.45 to 1 pF of gate, which lowers the feedback factor.
     - minor
     - Confirmed and worse at low frequency, where the overlap sees a Miller gain near 18 (1.31 pF per side measured at L of 1 um). The pair is 48 um by 0.5 um.
     - settle bench, closed_gain; design note on the input pair's Miller capacitance
   * - R11
     - Slew, gain and power budgets were misstated, and gm·ro of 45 gives only 59 dB.
     - minor
     - Budgets corrected. The kit's NMOS reaches gm·ro of only 18 to 32, so the plain NMOS side limited the first cut to 53.8 dB at tt (design note on the NMOS gain ceiling). The boosted cascodes (R14) give 68.1 dB at worst.
     - gain bench, dc_gain and gain_typical
   * - C1
     - A 0.9 mV gate error between the VBP reference and the fixed loads shifts their share by 3 %, and at the swing ends the DDA then moves the output common mode by about 70 mV, so parts with ordinary mismatch miss 0.6 Vpp while the nominal swing row passes.
     - serious
     - The project's own row output_swing_mismatch runs the swing bench on 40 fixed-seed samples at ss_cold and prints swing_pass, 1 where the swing reaches 0.6 Vpp. With the static demand near zero it is 1 in both modes. The DDA is not widened beyond moderate inversion, and cm_shift_mv is 19.0 mV at the swing ends in fast mode on the schematic and 13.0 mV with the core and CMFB extracted (``make datasheet`` at commit 2c16530), against a 15 mV budget that the plan sets for the 3-sigma mismatch demand. Within 0.6 Vpp the 40 mismatch samples at ss_cold reach 40.1 mV in fast mode and 71.5 mV in slow mode at mean + 3 sigma (cm_shift_swing_mv, ``signoff sim signoff/pemcas.toml swing --corner ss_cold`` at commit 9fee39a, extracted), while every sample still reaches 0.6 Vpp. Three attempts at widening the pairs reached 9.3 mV in fast mode and 31.4 mV in slow mode at best (design note on widening the CMFB difference pairs), and the widening stays on the pending list.
     - swing bench, output_swing_mismatch
   * - C2
     - Signed error figures would pass rows that have only an upper limit, and a start-up timed to the run's own final value counts a dead circuit as settled.
     - serious
     - ocm_error_mv is a magnitude. start_us is timed to the design levels, the tail and input devices' own vdss + 60 mV saved during the run, and a run that never reaches them prints its own length, which fails. The model's settle_error_pct is a magnitude too, in percent of the transistors' settling time.
     - startup bench; model bench; pytest cases on errors of both signs (tests/test_model_fit.py for the model); the planted faults startup_disconnected and mode_phase_swapped
   * - R12
     - VCP pins the load's Vsd as VDN pins the input drain, so at the swing ends only the cascodes give up margin, and a VOCM fixed at 0.59 of VDD leaves 0.55 Vpp at ss, -20 C.
     - serious
     - VOCM is a fixed blend of the load-drain and input-drain levels, 10 mV under their midpoint, so it follows the centre of the output window at both slow corners. output_swing is 0.892 Vpp at ss_cold fast and 1.002 Vpp slow.
     - swing bench at ss_cold, output_swing and output_swing_mismatch
   * - R13
     - A systematic error of a margin level adds linearly to the 3 sigma of mismatch, and a pure PTAT drop is short at one end of the temperature range.
     - serious
     - Each level is R times a current that mixes the PTAT current with the Vgs of a weak-inversion device over rppd, so it follows vdss + 60 mV from -20 to 85 C. At the slow corners in fast mode the tail level sits 61.5 to 64.1 mV above its device's vdss, the load level 64.2 to 65.4 mV, and the input-pair level 65.9 to 66.9 mV, which includes the boosters' 5.2 mV of sigma. Slow mode adds 15 to 25 mV on the input pair and the loads, whose density is lower.
     - gain bench margin levels (tail_margin_mv, input_margin_mv, load_margin_mv and their errors) at ss_cold and ss_hot; mismatch_yield at both slow corners
   * - R14
     - With a 1 um NMOS cascode the booster crossover falls below the main loop's, and fold-node and mirror poles near 0.3 GHz cost 30 to 45 degrees.
     - serious
     - NMOS cascodes at 0.5 um, booster fold cascodes at 0.25 um, mirrors at 0.5 um, and 30 fF on each booster output. The booster loops cross at 30 to 122 MHz, 1.7 to 1.8 times the differential crossover in both modes, with at least 66.9 degrees.
     - loop bench, booster_phase_margin at every corner and mode; boost_ugf_mhz beside dm_ugf_mhz
   * - R15
     - Only TAIL and VDN tracked vdss, so reference cascodes such as the VBP one fell to 15 to 20 mV under mismatch at the slow corner.
     - serious
     - The VBP reference cascode sits on VCP at the core cascode's density with its drain 80 mV under VBP, the leg cascodes on VICM, and every follower, replica and diode of the bias generator, the tail mirror and the CMFB reference is sized at ss, 85 C (design notes on the bias followers and on weak-inversion diodes). The least margin over every device at both slow corners is 52.8 mV under mismatch.
     - mismatch_yield at ss_cold and ss_hot; sat_margin_mv over every device
   * - R16
     - The booster's input pair, sinks and mirror add 30 to 45 % to the input pair's noise power, not under 5 %.
     - minor
     - Accepted. The noise at 1 MHz is 10.85 nV/rtHz at worst (ss_hot), estimated from .noise, inside the 12 nV/rtHz stretch row.
     - noise bench, noise_fast at every corner
   * - R17
     - One recipe for both margin levels falls 14 to 17 mV short on the input-pair level.
     - minor
     - The input-drain level has its own string, sized separately from the tail's, and sits 65.9 to 66.9 mV above the input pair's vdss at both slow corners in fast mode.
     - gain bench margin levels at ss_cold and ss_hot
   * - V1
     - Within 0.6 Vpp the output common mode of 40 samples at ss_cold moves 40 mV (fast) and 72 mV (slow) at mean + 3 sigma against the 15 mV budget, and the CM loop gain in the stage is 22 dB.
     - serious
     - Not fixed. Two sets of 10:1 doublets scaled with MODE by width met the budget (13.9 and 7.5 mV) but lowered the CM transconductance at balance to a third and spread the output common mode of the samples by up to 61 mV, which cost mismatch_yield at ss_hot (0.9 in slow mode at commit 4240527), so they were taken out (design note on widening the CMFB difference pairs, attempts 1 to 4). output_swing_mismatch holds 40 of 40 in both modes.
     - cm_shift, in signoff/pending; output_swing_mismatch
   * - V2
     - A 0.45 V step at the slow corners takes 300 ns with the output common mode drooping, and after a clipping overload the next sample at ss_cold is 0.57 % off after a 100 ns reset.
     - serious
     - VDN is driven by a replica follower, and VCP and VICM sit behind 20 and 8 kohm, so they shed a kick in 11 to 19 ns (design note on bias-line kicks). The stage's reset gates were resized for an overload's residue (design note on the sample after a clipping overload). The 0.3 V step settles in 32.9 ns fast and 72.9 ns slow at worst (ss_hot), and the sample after an overload is within 0.07 % at every point but ff_cold in slow mode, where the booster that the overload drives to the rail is still recovering (4.07 %). VOCM still takes 90 to 126 ns to shed a kick.
     - settling_full_swing_fast and settling_full_swing_slow; overload_recovery, in signoff/pending at ff_cold slow; ``make settle-steps``
   * - V3
     - The tail sits 55.2 mV above vdss at ss_hot fast, 4.8 mV under its level, so a fresh set of 40 samples misses 38 about one time in twenty.
     - serious
     - The tail string was lengthened and the tail follower rebuilt, so the tail level is 60.1 mV above vdss at ss_hot and 60.9 mV at ss_cold in fast mode. The least margin over 40 samples at mean less 3 sigma is at least 51.2 mV at both slow corners in both modes.
     - saturation_spread; mismatch_yield
   * - V4
     - xbias.xmhs sits 28 and 49 mV in triode at ff_hot, and no row looks there.
     - serious
     - xmhs is gone and the tail follower feeds tail through a PMOS shunt, and the VBP reference cascode keeps 160 mV under VBP. At ff_hot the IREF diode (24.6 mV in fast mode), the booster fold mirror diode of the core (-16.5 mV in slow mode) and other weak-inversion diodes still sit under vdss + 50 mV, with the attempts in the design note on the bias margins. The crossing table gives the least margin and its device.
     - saturation_every_corner, in signoff/pending at ff_hot; ``make crossings``
   * - V5
     - MODE held near 0.5 VDD drains IREF through xmswn and xmoff, and at tt the stage needs 540 ns.
     - serious
     - MODE passes through a Schmitt trigger with 10.5 to 13.7 % of VDD of hysteresis and a break-before-make drive of the gate switch (design note on the MODE input). With MODE held at 0.4, 0.5 and 0.6 of VDD the tail stays within 0.008 % of one mode, and the stage at 0.5 VDD settles in 22.5 ns at tt.
     - mode_level at tt, ss_cold and ff_hot; the planted fault mode_no_hysteresis
   * - V6
     - At ss, -20 C the bias comes up near 1.05 V of a slow supply ramp.
     - serious
     - The hold-off inverter trips lower and the start-up device is wider, so the core starts at 0.735 V of a 1 ms ramp at ss_cold and at 0.47 to 0.57 V elsewhere, and every one of 40 samples at ss_cold starts on the 100 us ramp (design note on the bias start-up when cold).
     - startup_supply; startup_mismatch
   * - V7
     - The core couples OUTN into INP by 0.43 fF against 0.004 fF from OUTP into INN, and the CMFB pair tails differ by 24 % to VSS with both dummies on one tail.
     - minor
     - Every core row that carries both sides of the path has its supply track at both edges, which brings OUTN into INP to 0.083 fF (design note on the core layout). The CMFB drawing is the release's, since its redraw belonged to the doublet sets that were taken out.
     - ``make net-pairs``; cmfb_tail_balance in signoff/pending
   * - V8
     - ``make stage``, the README's first command, fails on a fresh clone because it does not build the layouts.
     - minor
     - The target depends on the layouts and the model, and runs on a fresh clone.
     - ``make stage`` on a fresh clone
   * - R19
     - Holding the CMFB transconductance fixed across MODE while the VCMFB diode follows the mode would leave about 27 degrees of CM phase margin.
     - serious
     - Not built, with the doublet sets. The release CMFB keeps MODE scaling by density and 45.6 degrees at ff_cold in slow mode, above the specification's 45 and short of the 55-degree design target.
     - cm_phase_margin; cm_phase_margin_design in signoff/pending
   * - R20
     - The 0.8 mW target at every corner fails at ff_hot, where the release already draws 609 uA.
     - serious
     - The current budget with a tt and an ff_hot column is in the design note on the current budget. Fast-mode power is 0.659 mW at tt and 0.843 mW at ff_hot, the largest over the corners, which the datasheet states.
     - power_fast at tt; the settle bench's power_mw at every corner
   * - R21
     - A step that changes a drawn block without redrawing it fails LVS.
     - minor
     - The core's track change and its layout landed together, and the CMFB's circuit and drawing were taken out together. DRC and LVS pass on both blocks.
     - signoff/pemcas_core.toml and signoff/pemcas_cmfb.toml
   * - D1
     - Datasheet claimed 10 uA into IREF, a valid sample one reset after a MODE change, and older gates.
     - minor
     - Now the benches' IREF source, two discarded samples and the stage's gates; R8 and R9 are previous-release figures.
     - datasheet, README
