=====================
Pemcas design review
=====================

The plan was reviewed against the specification before design work, and each finding was worked through a concrete case at the worst corner. The table below keeps the result, with the fix and the bench or run that covers it. Rows R1 to R11 come from the review of the plan, rows C1 and C2 from a second review of it. Figures in the fix column come from ``signoff run signoff/pemcas.toml`` at commit 8967556 on the schematic.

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
     - Every quiescent Vds is vdss plus 50 mV plus about 10 mV. The tail, input-drain and load-drain margins are PTAT drops on rppd from the self-biased core. sat_margin_mv is PSP's vsat over every OTA device, with the device count taken from the cells that the run simulated, so that a drawn block counts its fingers and passes over its shorted dummies.
     - gain bench, saturation_tt at tt; mismatch_yield at ss_cold and ss_hot
   * - R3
     - Replica legs rescaled by MODE twice run at 1/13.7 of the core density in slow mode, and a constant-gm core that sets cascode gates drifts with the resistor corner.
     - serious
     - MODE acts once, in pemcas_tail. Every Vgs term of VICM, VCN and VCP comes from replicas on LEG, and the self-biased core adds only resistor-ratio margins.
     - gain bench in slow mode at every corner
   * - R4
     - The common-mode loop crossed above the VCMFB pole, leaving 20 to 44 degrees.
     - serious
     - The difference pairs run in moderate inversion (6 um by 0.5 um), one third of each load is controlled, and k is 10/9. At tt the CM loop crosses at 17.0 MHz fast and 8.0 MHz slow with 76.7 and 68.9 degrees, and the least margin over the corners is 65.1 degrees.
     - loop bench, cm_phase_margin, both modes, every corner
   * - R5
     - Static CMFB demand of 1 to 3 % of the load current moves the output common mode 50 to 85 mV at the swing ends.
     - serious
     - Every NMOS mirror leg sits under a cascode at the tail's Vds, the VBP reference under a cascode replica at the load's Vds, and all mirror fingers are of one width. The output common-mode error in reset is 1.9 mV at tt but 14 to 19 mV at the other corners, because the CMFB tail and the VCMFB diode still work away from their references' Vds (pending). cm_shift_mv is printed by the swing bench.
     - startup_state; swing bench cm_shift_mv at ss_cold
   * - R6
     - settle_ns had no defined final value or numerical floor.
     - serious
     - Final value is the mean of the last 20 ns of an amplify phase of eight times the limit. Settling runs from the source edge to the last exit from 0.1 % of it. The deck runs at reltol 1e-5.
     - settle bench; pytest cases on RC steps of both signs and on garbled waveforms
   * - R7
     - Margins of exactly 50 mV against 2 to 4 mV of mismatch pass one sample in sixteen.
     - serious
     - Margins of 60 mV or more at tt, replica and generator devices sized for about 2 mV. The generated VCN and VCP still reach 2.3 mV of sigma.
     - mismatch_yield, 40 fixed-seed samples at ss_cold and ss_hot
   * - R8
     - At ss, -20 C and 1.08 V a reset gate passing 0.6 V conducts only in subthreshold.
     - minor
     - PMOS-led transmission gates with a 0.25 um PMOS, their capacitance part of the feedback factor. The settle bench prints reset_residue_mv.
     - settle bench at ss_cold
   * - R9
     - A MODE change while running leaves the outputs at a rail for about 1 us, and a floating MODE leaves the switches half on.
     - minor
     - A weak pull-down (0.15 um by 10 um) selects slow when MODE floats. The recovery time after a MODE change is not measured yet and stands on the pending list.
     - pending: mode_change
   * - R10
     - An input pair at L of 1 um has 0.45 to 1 pF of gate, which lowers the feedback factor.
     - minor
     - Confirmed and worse at low frequency, where the overlap sees a Miller gain near 18 (1.31 pF per side measured at L of 1 um). The pair is 48 um by 0.5 um.
     - settle bench, closed_gain; design note on the input pair's Miller capacitance
   * - R11
     - Slew, gain and power budgets were misstated, and gm·ro of 45 gives only 59 dB.
     - minor
     - Budgets corrected. The kit's NMOS reaches gm·ro of only 18 to 32, so the NMOS side limits the gain to about 54 dB at tt (design note on the NMOS gain ceiling).
     - gain bench, dc_gain and gain_typical
   * - C1
     - A 0.9 mV gate error between the VBP reference and the fixed loads shifts their share by 3 %, and at the swing ends the DDA then moves the output common mode by about 70 mV, so parts with ordinary mismatch miss 0.6 Vpp while the nominal swing row passes.
     - serious
     - The project's own row output_swing_mismatch runs the swing bench on 40 fixed-seed samples at ss_cold and prints swing_pass, 1 where the swing reaches 0.6 Vpp. A wider DDA range is not built yet.
     - swing bench, output_swing_mismatch (pending while the gain stays under 55 dB)
   * - C2
     - Signed error figures would pass rows that have only an upper limit, and a start-up timed to the run's own final value counts a dead circuit as settled.
     - serious
     - ocm_error_mv is a magnitude. start_us is timed to the design levels (VOCM from its divider and the PTAT tail margin at the corner's temperature), and a run that never reaches them prints its own length, which fails. The model's settle_error_pct must be a magnitude too; the model is not built yet.
     - startup bench; pytest cases on errors of both signs; the planted fault startup_disconnected
