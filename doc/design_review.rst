=====================
Pemcas design review
=====================

The plan was reviewed against the specification before design work, and each finding was worked through a concrete case at the worst corner. The table below keeps the result, with the fix and the bench or run that covers it. Rows R1 to R11 come from the review of the plan, rows C1 and C2 from a second review of it, and rows R12 to R17 from the review of the boosted design that followed the first-cut measurements. Figures in the fix column come from ``signoff run signoff/pemcas.toml`` at commit bdefe28 on the schematic, unless a row names another run.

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
     - Margins of 60 mV or more at both slow corners, and 66 mV on the input pair, whose node has 5.2 mV of sigma through the boosters (design note on the input pair margin). mismatch_yield is 1 at ss_cold and ss_hot in both modes.
     - mismatch_yield, 40 fixed-seed samples at ss_cold and ss_hot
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
