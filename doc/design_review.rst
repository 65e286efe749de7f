Design review
=============

Two rounds of review read the specification and the plan, without
simulation, and reported faults with a failing case each. The first round
gave R1 to R8, the second R9 to R15 and six cases of its own (S1 to S6),
and a reading of the third revision (the drawn rectifier's p-wells, the
LDO's cascode compensation, the limiter's hand-over and lead capacitor)
gave N1 to N7. The third round (R16 to R27) came from runs beyond the rows
and a reading of plan revision 3; a fresh reading of the revision's block
changes (the limiter's floor and hand-over, the filtered reference bus, the
LDO's compensation, the storage pin) gave C1 to C8; a fresh reading of
the LDO's final change (cascode compensation with a gate lead, the onset
brake, the sizing for offset; estimates from the netlist, no simulation)
gave L1 to L6.
Each row gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. High means a binding row or the
silicon would fail; medium, a figure that no row saw; low, a record or a
budget. Figures are from the schematic unless a row says extracted; "whole
run" is the run named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 4 30 6 32 28

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Carrier onset at +3 dBm: the limiter has neither bias nor reference
       while the reference starts, so VRECT passes 1.95 V, and an enabled
       OTA with a low VREF drags VRECT below the reference's headroom.
     - High
     - Coarse clamp that needs no bias or reference, one stack element
       bypassed while RDY is low; the OTA reaches the shunt only after RDY.
     - Rows ``onset_peak``, ``onset_reach``; ``make onset`` (run records)
   * - R2
     - Trim drivers on VOUT: with VOUT at 0 every segment is in, so VREF
       and the clamp rise at every start-up.
     - High
     - Drivers on VRECT, pins through ratioed level shifters with
       pull-downs; an unpowered pin reads 0.
     - ``trim_dc`` figure ``vref_vout0_mv``; ``startup`` at code 31
   * - R3
     - Bandgap off state is a line of equilibria; a release on core
       current lets go on it (slow ramps, wrong-sign offset).
     - High
     - Release on V(R1) against a PTAT threshold; kick as a current into
       node A; re-arms on any loss of V(R1).
     - Rows ``startup_slow``, ``startup_offset``; ``make brownout``
   * - R4
     - No budget for the untrimmed corner shift at the code chosen at
       typical.
     - Medium
     - Budget line; one resistor unit for R1, R2, R3 and trim; long
       mirrors; op-amp offset drift at most 0.3 mV.
     - Rows ``chain_vout``, ``dropout``; ``bgr_loop`` offset figures
   * - R5
     - Trim reach short at a 0.53 % step; gates sized for tt only.
     - High
     - Step 0.61 % at code 16; NMOS gates w=48 driven from VRECT.
     - Rows ``trim_reach_down``, ``trim_reach_up``, ``trim_node``,
       ``trim_ron``
   * - R6
     - The chain bench would measure its presets, not regulation.
     - High
     - Presets from a DC solution of the same netlist in the deck; 100 %
       reported unless the preset is the regulating state.
     - ``chain`` prints VRECT and VOUT slopes over the window
   * - R7
     - L-match topology and loss misstated.
     - Low
     - Series L at the source, shunt C across the rectifier, tuned once
       at tt by ``make tune-lmatch``. Rin is above the 300 Ohm aim, so the
       loss exceeds its budget; PCE is met with margin.
     - ``pce`` prints Rin and match loss
   * - R8
     - CI time: the model bench, not the chain, is the longest.
     - Low
     - Minutes per bench measured; the model runs grid points side by side.
     - ``make minutes`` (run records)
   * - R9
     - Stage-3 NMOS bodies on VSS while their drains swing 0.2-0.5 V above
       the clamped VRECT: 2.05-2.32 V drain to body at +3 and +6 dBm.
     - High
     - NMOS of stages 2 and 3 in isolated p-wells on their stage's low node,
       over a deep n-well on VRECT: 1.85-1.86 V, extracted.
     - Row ``rectifier_stress``; ``make onset-stress`` (run records)
   * - R10
     - The supply-rejection bench used an ideal reference and bias and hid
       the reference's path.
     - Medium
     - The bench drives the whole macro's VRECT and checks the started
       state first.
     - ``psrr`` (stretch row ``psrr_stretch``, missed, pending)
   * - R11
     - The trim sweep's 10 us levels were not settled (38-54 mV/V at
       ss_cold).
     - Medium
     - Settled levels with their slopes printed; the line sensitivity that
       remains (7.2-11.5 mV/V) is the reference's; three attempts recorded.
     - ``trim`` figures ``line_mv_per_v``, ``tc_ppm_per_c``; pending
       ``line_regulation``
   * - R12
     - Loop benches biased from ideal sources, no rectifier output
       resistance; the coarse clamp's loop and the clamp under mismatch
       unmeasured.
     - High
     - Bias, VREF and RDY from a started bandgap; the stand-in carries
       12-29 kOhm; the fine loop judged at the shunt-gate break and by a
       step. This found the fine loop ringing with the real reference,
       mended by a lead capacitor and 2 pF of Miller capacitance.
     - Rows ``lim_pm``, ``lim_step_damping``, ``lim_coarse_pm``, ``clamp``
   * - R13
     - A deep n-well ring strapped to the wrong net passes LVS.
     - High
     - First the ring was the stage-3 PMOS n-well, so LVS saw its net; after
       N2 the ring's net is read from Magic's extraction by ``make dnw-net``.
     - Layout fault ``dnw_ring_strap.patch`` (the net check fails on it)
   * - R14
     - +6 dBm puts up to 2 mA into the shunt, beyond the shown ranges.
     - Medium
     - Margins and the clamp shown to 2 mA; shunt reach measured.
     - Rows ``lim_step_damping``, ``lim_coarse_pm``, ``lim_shunt_reach``
       (11.6-19.1 mA), ``clamp``, ``rectifier_stress`` at +6 dBm
   * - R15
     - Budget arithmetic: two 46 dB paths give 39.98 dB; 5 mV/V of line
       leaves 0.09 % for load.
     - Low
     - 47 dB per path; line at most 3 mV/V.
     - ``psrr`` (VREF path printed); ``trim`` line figure
   * - S1
     - RDY raised as soon as the PNP branch conducts, with VREF a third of
       its final value: the enabled limiter empties the storage and the
       reference loses its supply, over and over.
     - High
     - RDY rises a delay (1 pF charged by a copy of the core current,
       10-20 us) after the release; any loss of V(R1) empties it.
     - Rows ``onset_peak``, ``onset_reach``
   * - S2
     - One diode-stack clamp cannot stay off at 1.85 V at ff_hot and below
       1.95 V at ss_cold.
     - High
     - One stack element bypassed while RDY is low (1.47-1.83 V), released
       slowly after RDY.
     - Row ``onset_peak``
   * - S3
     - A fixed release threshold on VA fails in the cold: half the parts
       could be released onto the off line.
     - High
     - Release on V(R1), PTAT like its threshold; kick about 1 uA; a
       bias-free trickle into the op-amp's bias.
     - Row ``startup_offset`` (+3 mV and -3 mV at -20 C)
   * - S4
     - Start-up rows compared VOUT with the run's own end, so a core
       settled in a wrong state met both.
     - High
     - Each start-up bench checks a separately started reference (VREF
       0.55-0.65 V, V(R1) at least 20 mV) and fails the run otherwise.
     - Rows ``startup``, ``startup_slow``, ``startup_offset``
   * - S5
     - Below regulation a model-row point run from one preset measures the
       preset (time constant near 1.3 us against a 0.33 us run).
     - Medium
     - Each point below regulation runs from a preset 10 mV above and one
       10 mV below the model's VOUT, 900 cycles, then 3000 more if the two
       end more than 4 mV apart; a point whose presets still disagree
       fails.
     - Row ``model``
   * - S6
     - A model without storage, reference delay, RDY and LDO settling
       gives a turn-on time 50-100 times too short.
     - Medium
     - The model carries the storage, the reference's start-up lags, RDY
       and the LDO's settling; its turn-on from a 1 mA and a 0.2 mA source
       is compared with the transistors'.
     - Row ``model_turn_on``; ``make model-records`` (run records)
   * - N1
     - A 1 ms rise from a weak carrier at ss_cold: RDY rises at VRECT
       0.45-1.08 V and the fine loop takes the shunt 23-35 us later, at
       0.49-1.14 V, where the tap (0.326 VRECT) can exceed a VREF that is
       not yet valid, so a weak carrier could rest low.
     - Medium
     - Not built: RDY's supply condition (three attempts recorded), or the
       proposed latch that lets RG charge only after the coarse stack has
       conducted. The slow rises from 0.2 mA reach the clamp at every
       corner, with VOUT 2.1-2.6 % off at ff_hot.
     - ``rdy_ramp`` (outside CI); pending ``rdy_supply_condition``
   * - N2
     - The deep n-well's ring is the stage-3 PMOS well, whose p+ drains at
       X3 swing 0.2-0.5 V above it on every peak; with the isolated p-wells
       and their n+ this forms a p+/n-well/p-well/n+ path (latch-up), which
       neither the models nor a C-only extraction show.
     - Medium
     - The stage-3 PMOS sit in their own n-wells on VRECT inside a VSS p+
       ring, 4.6 um from the deep n-well; the ring's net is read from the
       extraction. Layout only: nothing simulates the parasitic path.
     - ``make dnw-net`` and the layout fault ``dnw_ring_strap.patch``
   * - N3
     - The accuracy budget with the measured line term (11.5 mV/V over
       0.5 V, 0.48 %) adds to 2.13 % at the code chosen at typical.
     - Low
     - The chain rows are measured, not budgeted (0.72 % worst); the line
       term is pending.
     - Rows ``chain_vout``, ``trim``; pending ``line_regulation``
   * - N4
     - The LDO's new margin was read with an ideal reference, and no
       start-up figure was given after the change.
     - Low
     - Held for what was reviewed (92.6 deg at tt with the started bandgap;
       ``startup`` 5.4-6.6 us). The cascode compensation was later reverted
       for ``onset_hold``; the Miller LDO reads 49.7-59.9 deg and
       ``startup`` 6.4-9.9 us.
     - Rows ``ldo_pm``, ``startup``
   * - N5
     - Rin 930-1014 Ohm gives 21-22 % match loss against a 12-14 % budget.
     - Low
     - The pce row's figure is output power over available power, so it
       includes the match; it is met with margin (55.9 % worst).
     - ``pce`` prints Rin and match loss
   * - N6
     - The rectifier is 203 um wide against a 200 x 200 um box.
     - Low
     - S1 and S2 storage reshaped: 197.3 x 196.2 um.
     - ``make layout`` (the layout's size)
   * - N7
     - The carrier onset run ended at 120 us, before the slow hand-over
       ends (about 170 us after onset); CI minutes not recorded.
     - Low
     - The onset run lasts 200 us; minutes per bench are in the run
       records.
     - ``make onset``, ``make minutes``
   * - R16
     - VOUT leaves its 2 % band at the limiter's hand-over: 4.1 % at tt,
       5.7 % at ss_cold (``onset_hold``), 2.2-7.8 % at five of six
       crossings.
     - High
     - The slow hand-over back (RG charged at about 13 mV/us, the coarse
       sink fading with RG), with the OTA's tail steered in as RG rises
       and the loop benches' points from a power-up (R17); the LDO's
       onset brake keeps VOUT off the reference's overshoot while VRECT
       rises. ``onset_hold`` 0.98-1.19 % at the three corners, both feeds.
     - Row ``onset_hold``; ``make crossings`` (run records)
   * - R17
     - ``lim_pm`` and ``lim_step_damping`` read 0 at sf -20 C 1.45 V and
       fs 85 C 1.45 V: no started operating point at 100 uA and 1 mA.
     - High
     - Each loop bench takes its point from ngspice's transient operating
       point (``optran``) over a power-up past the hand-over, checks the
       started state (RDY high, RG up, tap at VREF) and prints no figure
       otherwise; with storage the coarse loop's bench powers up for
       400 us.
     - Rows ``lim_pm``, ``lim_step_damping``, ``lim_coarse_pm``,
       ``ldo_pm``; ``make crossings``
   * - R18
     - Start-up has no margin for mismatch: 11 of 20 ss_cold samples over
       10 us (worst 11.3 us); 10.24 and 10.67 us at two crossings.
     - High
     - The start-up's kick comes on early in the ramp; the LDO's cascode
       compensation at 3 pF with a gate lead slews 1.5 uA / 3 pF. Rows
       ``startup_samples`` and ``onset_peak_samples`` over 20 fixed-seed
       samples a corner.
     - Rows ``startup``, ``startup_samples``, ``onset_peak_samples``;
       ``make crossings``
   * - R19
     - The clamp spreads with sigma 32-36 mV and a 1 to 2 mA step
       overshoots it by 56-65 mV, to 2.01 V.
     - High
     - Sources measured per sample (the limiter's OTA, the LDO's offset
       through the trimmed VREF, the divider); the OTA's pair and mirror
       at four times their area, the LDO's folding sinks and mirror at
       four times their area. Overshoot judged where a carrier makes it
       (R24). Sigma and overshoot per corner: design notes, clamp under
       mismatch.
     - Rows ``clamp``, ``clamp_rise_peak``, ``clamp_return_peak``; the
       step as a printed figure (pending ``clamp_step_peak``)
   * - R20
     - One 2 us gap browns the macro out at 100 uA; with 4.7 nF a command
       moves VOUT -4.6 % and +10 to +13 %.
     - High
     - VRECT is the storage pin, C_S by the rule (6.8 nF at 100 uA); the
       LDO's cascode compensation with its gate lead, the reference's
       filtered bus; the command bench from power-up.
     - Rows ``command_vout``, ``command_rdy``, ``command_vrect``;
       ``lim_pm``, ``lim_step_damping`` and ``lim_coarse_pm`` with 8.2 nF;
       ``make command-rf`` (run records)
   * - R21
     - The review record still listed S5 and S6 as not built.
     - Low
     - S5 and S6 give what was built; this round added.
     - This record
   * - R22
     - The command row's first draft spent the whole 2 % band on the
       swing.
     - High
     - The swing gets 1 %; each path's rejection at VOUT by the storage
       and the filtered reference bus.
     - Row ``command_vout`` at every corner
   * - R23
     - 4.7 nF does not carry a 13.1 us low pulse at ss_cold.
     - High
     - C_S from the rule with 1.45 V at the end, the clamp 3 sigma low
       and the capacitor 20 % under: 6.8 nF; loops judged to 8.2 nF.
     - Rows ``command_*`` with 6.8 nF; loop rows with 8.2 nF
   * - R24
     - A 40 mV overshoot cannot hold against a 100 ns step of 1 mA.
     - High
     - The overshoot judged on a reader's 1.5 us edge without C_S and on
       the carrier's return with 6.8 nF, over 20 samples a corner; the
       100 ns step printed.
     - Rows ``clamp_rise_peak``, ``clamp_return_peak``
   * - R25
     - On the carrier's return the shunt's gate slews up from VSS.
     - Medium
     - A follower holds the OTA's output at a floor just below the
       shunt's threshold while VRECT is under the clamp.
     - Row ``clamp_return_peak`` over 20 samples a corner
   * - R26
     - The onset time with C_S ignored the load.
     - Low
     - The onset rows keep no C_S; the command bench powers up for long
       enough with 6.8 nF and checks that VRECT has settled before the
       command.
     - The command bench's power-up
   * - R27
     - The bandgap loop bench's operating point came from ngspice's
       transient fallback, not a DC solution: bgr_pm moved 10 deg with
       1 % more load.
     - Medium
     - Nodesets from a settled power-up.
     - Rows ``bgr_pm``, ``bgr_pm_load_spread``
   * - C1
     - The floor follower and the hand-over's order could turn the shunt
       on under the clamp, and RG is not reset when RDY is lost.
     - High
     - The floor sits a replica's threshold less n Vt ln(I_tail / I_F)
       below the shunt's gate; RG is emptied at once by RDY's fall, which
       brings the coarse clamp, its sink and the idle OTA back.
     - Rows ``iq``, ``onset_hold``, ``command_rdy``
   * - C2
     - A clamp sigma of 26-31 mV and 20 samples (about 1.9 sigma at the
       worst of them) leave no room for mean plus three sigma plus
       overshoot under 1.95 V.
     - High
     - Offsets cut at their source (R19); the peaks judged per sample.
       Not built: a 200-sample clamp run, and a budget row of mean plus
       three sigma (pending).
     - Rows ``clamp``, ``clamp_rise_peak``, ``clamp_return_peak``;
       pending ``clamp_samples``
   * - C3
     - The storage rule covers one low pulse, not a command: below about
       293 uA of feed between pulses a command runs VRECT down pulse by
       pulse; a reader's slow edges (8.25 us) ask 9.4 nF.
     - High
     - The least feed that carries a whole command comes from the model
       at 10, 100 and 300 uA (datasheet, storage for reader commands).
       Not built: a command with slow edges and a longer command.
     - ``make command-feed`` (run records); pending ``command_long``
   * - C4
     - The floor sits about 0.3 V below the working gate, so the return
       still slews.
     - High
     - Judged rather than argued: the return peak over 20 samples a
       corner with 6.8 nF.
     - Row ``clamp_return_peak``
   * - C5
     - The rule gives 16.8 nF at 300 uA, outside the 8.2 nF the loops are
       judged with.
     - Medium
     - The datasheet limits the load during commands to what 8.2 nF
       carries by the rule (about 145 uA); no feed carries a command at
       300 uA with 6.8 nF (model). Not built: loops judged at 17 nF.
     - ``make command-feed``; pending ``command_storage_300ua``
   * - C6
     - The chain row's presets with the reference's 9 us filter node may
       settle slowly.
     - Medium
     - Presets from the DC solution, the filter node included, and the
       VOUT slope printed and judged before a figure is taken.
     - Rows ``chain_vout``, ``chain_vrect``
   * - C7
     - The model carries no C_S and no start-up sequence with storage.
     - Medium
     - The model's storage is a parameter (C_S added at VRECT in the
       command-feed runs); the start-up with C_S is not compared with the
       transistors.
     - ``make command-feed``; pending ``model_storage_turn_on``
   * - C8
     - Records: "two-element" stack against a third element; the lift
       switch armed in operation; the LDO's load range from 0 uA.
     - Low
     - The README's block table names the stack's three elements and the
       bypassed one; the LDO's loop is judged at 0, 10, 100 and 300 uA.
       The start-up's lift switch in operation: no run judges it.
     - ``ldo_loop`` (0-300 uA)
   * - L1
     - The LDO's offset through the trimmed VREF breaks the clamp's
       budget; estimated 8.6 mV sigma at the input, with the lvt pair the
       largest term, so the clamp reaches 1.97-2.0 V at three sigma.
     - High
     - Measured per sample rather than estimated: 5.6 / 6.3 / 5.2 mV
       (tt / ss_cold / ff_hot) after the sinks and mirror went to four
       times their area; clamp at most 1.919 V and clamp_rise_peak
       1.948 V over 20 samples a corner. The clamp's sigma (21.2 / 24.0 /
       19.8 mV) still misses its 20 mV at two corners; the split between
       pair, mirror and sinks is not measured.
     - Rows ``clamp``, ``clamp_rise_peak``, ``clamp_return_peak``; the
       trim bench's clamp_ldo_offset_mv; pending ``clamp_sigma``,
       ``clamp_samples``
   * - L2
     - The onset brake senses VRECT's rise, but VREF overshoots when
       VRECT hardly moves (on the coarse clamp, or slowly with C_S), so
       VOUT follows VREF's overshoot at the new 0.5 V/us slew.
     - High
     - Seen at one crossing: ss_cold_rclow from 0.2 mA, VOUT to 1.35 V
       before RDY (onset_hold 13.05 %); at the three corners onset_hold
       reads 0.99-1.00 % without C_S. Not mended; onset with C_S fails.
       Through the command the brake's node stayed within -0.18 and
       +0.15 V (dev runs, tt and ff_hot).
     - Row ``onset_hold``; ``make crossings``; pending ``crossings``,
       ``onset_with_storage``
   * - L3
     - The gate lead adds 1.5 pF to the gate, so a 0 to 300 uA load step
       could dip VOUT by up to about 15 % and its release overshoot for
       microseconds; no run applies the step to this LDO.
     - Medium
     - Not run: the datasheet's load-step curve is from an earlier LDO.
     - Pending ``ldo_load_step``
   * - L4
     - Near VRECT 1.45 V at ss -20 C the NMOS cascode leaves saturation
       (its wide-swing bias diode runs in strong inversion), and the
       compensation turns Miller-like again, losing supply rejection at
       the bottom of a low pulse.
     - Medium
     - Not run: the command row's VRECT stays above 1.545 V with 6.8 nF;
       dropout (1.197 V at ss_cold, 300 uA) is met.
     - Pending ``ldo_low_vrect``
   * - L5
     - A brown-out return can leave the pass gate lifted by CG while the
       bias is down, or fire the brake, with VOUT unregulated for
       microseconds.
     - Medium
     - Not rerun: ``make brownout`` ran on an earlier design.
     - Pending ``brownout``
   * - L6
     - The LDO draws about 14.4-15.5 uA against its 14 uA budget, and the
       storage rule took I_Q as 20 uA.
     - Low
     - The rule now takes the row iq's 25 uA (6.0 nF at 100 uA, 145 uA
       at most with 8.2 nF); the LDO's own current is over its budget
       (pending); the macro's iq, 25.0 uA, is within its 40 uA row and
       the 26 uA budget.
     - Row ``iq``; pending ``ldo_budget``
