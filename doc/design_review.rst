==========================
Arnad design review record
==========================

1. Plan review
==============

The plan was reviewed before any circuit existed. The table below lists each
failing case that was shown, its severity, the fix taken into the design and
the bench or run that covers it. Serious cases would have missed a binding
limit of the specification, moderate ones would have eroded a margin.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Top plates reset to VCM (0.54 V at slow_cold) leave the OTA input pair
       no headroom, or need a long pair whose capacitance halves the MDAC
       feedback factor.
     - serious
     - Top plates reset to VCMI, a replica of the pair and tail in the bias
       cell. VCM keeps the output common mode, MCS midscale and ladders.
     - ``ota_ac`` headroom figures of tail, pair and cascodes at slow_cold;
       ``mdac_settle`` (residue_settling) at slow_cold
   * - DR-2
     - Comparator banks decide while the node they read is released, so the
       flash reads a moving residue.
     - serious
     - Three edges per phase: PxE opens the top plates, CMPx fires the bank,
       Px releases the node at least 3 ns later.
     - ``cmp_edge`` (flash input 5 mV from a threshold, 0.16 LSB at the
       flash input, every corner), ``clock_phases`` (phase_lead), ``adc`` at
       every corner
   * - DR-3
     - Power-down current counted on VDDA alone; VDDD blocks leak about
       4.4 uA at fast_hot.
     - serious
     - pd.idd_ua sums VDDA and VDDD. VDDD logic sits behind minimum-length
       headers, every static branch is cut by a minimum-length device.
     - ``pd`` (pd_current) at fast_hot
   * - DR-4
     - The SC CMFB has no valid preset in power-down and the phases restart
       before the bias is up, so wake-up reaches 5.5 to 8.8 us.
     - serious
     - RDY from the bias cell; the clock generator resumes at the next
       sampling edge after RDY; CMFB capacitors preset between VCM and the
       running CMFB bias until RDY; switched capacitor at least half the
       sensing capacitor.
     - ``wakeup`` at every corner, PD released at both CLK levels
   * - DR-5
     - CI estimate left out the 40-sample mismatch run (440 CPU-min).
     - serious
     - Mismatch samples limited to 1 CPU-min each with forced T codes on the
       MDAC arrays alone; ``adc`` has minutes = 60.
     - CPU seconds printed by ``adc`` and ``wakeup`` (cpu_s) and recorded in
       the README
   * - DR-6
     - One ladder shared by banks that fire together: kickback of one bank
       moves the other's thresholds by about 10 mV.
     - moderate
     - One ladder per bank, and no bank resets on another bank's firing edge.
     - ``cmp_edge`` with SUBADC1 firing beside the flash
   * - DR-7
     - Long top-plate switches inject 110 fF of charge and turn off in 4 ns,
       against a 1 ns advance.
     - moderate
     - Short top-plate switches (possible with VCMI), PxE lead set from their
       turn-off at slow_cold.
     - SHA third harmonic at slow_cold through 200 ohm in the crossings run
       (``sha_hd3``, doc/crossings.md)
   * - DR-8
     - VALID ignores power-down and stays high over stale codes.
     - moderate
     - The encoder synchronises PD with two flip-flops and holds VALID low in
       power-down and for a fixed count after release.
     - ``wakeup`` (VALID must rise before the wake-up limit); encoder bench
       and reset test (not built yet, listed)
   * - DR-9
     - End segments use the whole residue range, r = +/-1, which equals the
       planned +/-0.25 V swing at 1.08 V.
     - moderate
     - Swing of +/-0.3 V per side at slow_cold with gain and settling held at
       r = +/-1; the model clips at the measured swing; over-range inputs of
       +/-1.1 of full scale give 0 and 1023.
     - ``mdac_settle`` steps to r = +/-1 at every corner; over-range DC
       inputs at +/-1.1 of full scale in the crossings run (``overrange``,
       doc/crossings.md)
   * - DR-10
     - The feedback factor assumed 150 fF of OTA input capacitance.
     - moderate
     - VCMI (DR-1), so a short pair keeps the feedback factor near 0.10.
     - ``mdac_settle`` at slow_cold
   * - DR-11
     - The DNL budget was a linear sum with wrong terms.
     - moderate
     - DNL budget taken from the model's Monte Carlo, comparator offset held
       to sigma 4 mV at slow_cold.
     - ``mismatch`` (mismatch_yield) and ``cmp_offset``
       (comparator_offset), both listed as unmet
   * - DR-12
     - The OTA gain target equalled the limit, which is judged extracted.
     - moderate
     - 72 dB at the worst corner on the schematic.
     - ``ota_ac`` (ota_gain)
   * - DR-13
     - The noise budget failed at fast_hot (SHA kT/C without 1/beta).
     - moderate
     - Cc about 3 pF per side with gm1 about 1.3 mS; noise tabulated at
       fast_hot.
     - the model's .noise estimate at fast_hot (sndr, not built yet, listed)

2. Second review
================

A second reading of the plan and the specification found the cases below.
Each was taken into the design or the bench list as shown.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - With the switch drivers behind a header, their outputs sink to 0 V in
       power-down and turn on every PMOS switch, joining VREFP to VCM through
       28 merged capacitors and the inputs to the OTA outputs.
     - serious
     - Every switch gate driver is gated by PD on the ungated VDDD: NMOS
       gates held at VSS, PMOS gates at VDDD, with stacked off devices so
       nothing back-feeds the gated rail.
     - ``pd`` rows pd_reference_current and pd_input_current at every corner
   * - R2-2
     - Input-switch distortion is worst at slow_cold near Nyquist, but the
       model has no input-switch term and the transistor run has no noise,
       so both SNDR rows can pass while the converter misses 56 dB.
     - serious
     - The model must take the sampling network's error against input level
       and slope at each corner, through 200 ohm.
     - model (not built yet, listed in signoff/pending with this rule)
   * - R2-3
     - The settled code came from the end of a 6 us record and VALID was not
       checked, so a slow drift or an early VALID could pass.
     - serious
     - The settled code comes from a run at the same input that is never
       powered down; VALID must rise and every valid code after the reported
       time stays within 2 LSB; the count is fixed in the encoder
       (WAKE_CYCLES).
     - ``wakeup`` (wakeup), arnad/measure.py tests
   * - R2-4
     - The OTA had no RDY port, so its CMFB preset was released when PD fell,
       with its capacitors charged to the dead bias level.
     - serious
     - RDY added to the ota ports. The preset holds while PD is high or RDY
       is low, and the CMFB bias branch starts when PD falls.
     - ``wakeup`` at every corner
   * - R2-5
     - The first-stage MDAC was never checked or extracted as one layout, so
       crossed or heavy wires between OTA and array would go unseen.
     - serious
     - The drawn MDAC1 core is to be one cell of kind analog with its own DRC
       and LVS, and mdac_settle runs on its extracted netlist.
     - drawn core (not built yet, listed in signoff/pending with this rule)

3. Review of the first transistor-level circuit
===============================================

The first whole-converter circuit was reviewed by reading every cell, level,
bench and measurement script, by a profile of the whole-converter deck at
typical and by a bisection of the power-down operating point at slow_cold.
The table below lists each case with its fix and the bench that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - The first-stage residue is 0.65 to 1.13 % short at r = +/-1, because
       the OTA gain was measured at 40 % of the residue swing and a PMOS
       cascode sat in triode at fast_hot.
     - serious
     - ota_gain is the smallest incremental gain over r from -1 to +1, every
       OTA device keeps 50 mV of Vds - Vdsat over that swing, and the settled
       residue is held against its ideal value.
     - ``ota_ac`` (ota_gain, ota_headroom) and ``mdac_settle``
       (residue_static_error) at every corner
   * - LR-2
     - mdac_settle tied all fourteen T lines together, so only codes 0 and
       14 ran and a static error passed.
     - serious
     - Separate T lines with codes 0, 14, 7, 8, 3 and 11, each a full-scale
       step, judged for settling and against 8x - (c - 7).
     - ``mdac_settle`` (residue_settling, residue_static_error) at every
       corner
   * - LR-3
     - The OTA output common mode sat up to 39 mV above VCM, because the SC
       CMFB took its reference from an open-loop replica.
     - moderate
     - A CMFB whose reference is exact, within 10 mV of VCM at every corner.
     - ``ota_ac`` (ota_cm_error) at every corner
   * - LR-4
     - cmp_edge tested only the middle flash threshold at VCM.
     - moderate
     - T1 and T15 are also tested, with the input common mode at each edge
       of the OTA's band (VCM +/- 10 mV).
     - ``cmp_edge`` (flash_decision) at every corner
   * - LR-5
     - The whole converter cost about 360 CPU s a conversion, ten times the
       plan, and looser simulator settings stopped at a clock edge.
     - serious
     - Breakpoints every half nanosecond over the 16 ns after each CLK edge,
       relaxed tolerances elsewhere, KLU, the encoder replayed in Icarus
       after the run instead of held in the deck, one retry at steadier
       settings, estimated wire loads on every gate output, two runs of 16
       codes for the SNDR record and a wake-up run whose own tail gives the
       settled code.
     - cpu_s and cpu_per_us of ``adc`` and ``wakeup``, the CPU total printed
       by CI, the settings comparison in ``doc/simulation.md``
   * - LR-6
     - No operating point of the whole converter in power-down at
       slow_cold: gated rails, VCMI, summing nodes and CMFB capacitors were
       held only by leakage.
     - serious
     - Every node has a defined level in power-down.
     - ``pd`` at every corner; ``adc`` and ``wakeup`` at slow_cold
   * - LR-7
     - doc/failures.md section 7 described a flip switch that the netlist
       did not have.
     - minor
     - The note now matches sha_core.
     - reading of doc/failures.md
   * - LR-8
     - At 1.08 V and 85 C the OTA's NMOS cascodes left saturation (gain
       55.6 to 59.2 dB).
     - serious
     - Cascode bias from an NMOS tracking Vdsat; sparser stage-2 sinks;
       wider header.
     - ``ota_ac`` at the 1.08 V, 85 C crossings
