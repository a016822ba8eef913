# Design failures

Each entry gives what failed, its cause and the fix.

## 1. Encoder inputs scrambled in d_cosim

The encoder saw the clock on the wrong bit and lost 14 thermometer bits when its
46 inputs came through one 46-bit port. Icarus's d_cosim shim maps a port wider
than 32 bits into its low word only, so the upper elements overwrite the lower.
The wrapper `tb/encoder_cosim.sv` now takes four ports of at most 32 bits
(control, T1, T2, T3), whose order was checked with a walking-one deck.

## 2. Code record left empty

The wrapper's `$fstrobe` rows never reached `codes.txt`, because the file is not
closed when ngspice ends the run. Each row is now written with `$fdisplay` 1 ns
after the clock edge and flushed at once.

## 3. Telescopic OTA without headroom across corners

The first OTA had a telescopic first stage. At 1.08 V the second stage's gate
level moved the wrong way over corners, and the pair or its cascodes entered
triode at fast_hot (-87 mV of Vds - Vdsat). The first stage is now a folded
cascode, so the node that drives the second stage is free of the input stack.

## 4. Common-mode feedback of the wrong sign

A non-inverting switched-capacitor CMFB that drove a first-stage gate closed
the common-mode loop with positive feedback, and the outputs went to a rail.
The CMFB now steers the diode that biases the folding sinks through a PMOS, so
a high output common mode lowers the load current.

## 5. CMFB preset fought by the OTA

The preset charge came out wrong because the OTA drove the sense capacitors
through the same switches that preset them. The sense capacitors now take VCM
through their own switches, and the sense-phase switches are off during the
preset.

## 6. Ready flag ahead of the OTA bias

RDY rose at about half of the final bias current, before each OTA's CMFB bias
had settled, and the output common mode started 0.2 V high and took about ten
cycles to recover. A 3 pF delay on the ready node holds RDY until the currents
are up.

## 7. Flip-around switch pole in the SHA loop

With a 4/8 um flip switch the SHA loop (feedback factor 0.88) had -36 degrees of
phase margin at slow_cold, because the switch resistance and Cs placed a pole
near crossover. The flip switch is now 10 um NMOS with 20 um PMOS at 0.3 um,
about 1.6 kOhm at slow_cold, which puts the pole near 600 MHz.

## 8. No operating point for the switched-capacitor CMFB

ngspice gives the SC CMFB control node no usable DC value: it is set by switch
leakage and the outputs go to a rail, and neither .nodeset, .ic nor a transient
operating point mends it. Every OTA bench is therefore a transient that runs
the real preset and refresh phases.

## 9. Output short too weak to clear the previous residue

With a 2/4 um output short the open-loop OTA held the previous residue
(-0.38 V) through sampling, and amplification then slewed from it, giving a
residue error of 0.117 % at slow_cold against the 0.1 % limit. The short is
20/40 um with drivers of its own (0.074 %).

## 10. Shared drivers for the output short and the input switches

The larger output short on the input-switch drivers would have slowed their
turn-off past the 1 to 4 ns non-overlap. The short has its own drivers and the
input-switch drivers were enlarged.

## 11. SHA top-plate switches at an assumed VCMI

The first SHA used minimum-length transmission gates to a VCMI of 0.45 V and
gave a third harmonic of -73.6 dBc at slow_cold with an ideal amplifier. The
real VCMI is 0.34 to 0.43 V, where NMOS-only top-plate switches are strong
enough, and with them the third harmonic fell to -129 dBc. Both changes were
made together, so the cause is not isolated.

## 12. Residue bench load too slow to simulate

A second mdac_array as the load of the residue bench took 8.5 CPU minutes at
typical. A load of unit capacitors and switches with the same sampling
network cut it to 2 to 4 minutes.

## 13. Comparator kickback through a common tail

With the StrongARM's common tail, each strobe pulled the flash ladder taps down
by about 0.3 V, and comparators 62 to 125 mV from their thresholds decided
wrong (7 errors at typical). The clock switches now sit at the pair drains and
the pair sources at VSS, so no tail swings under the gates. The kick fell to
about 10 mV and the bank current to a quarter.

## 14. Internal net shorted to a port by case

The clock generator's internal nets cmpa and cmpb were the ports CMPA and CMPB,
because SPICE ignores case, and the strobe logic was shorted to its outputs.
The nets are named strobe_a and strobe_b.

## 15. Runt strobes at restart

CMPA built as CLK and not P2E and not P1 fired a runt at the first P1 after a
restart, and CMPB stayed high while the generator was idle with CLK low. The
strobes are CMPA = CLK and not P2E and P2, and CMPB = not CLK and not P1E and P1.

## 16. Flash bench at a numerical limit

The first flash decision bench held the input 0.49 mV from a threshold, 64
times less than half an LSB at the flash input (31 mV). The residual kickback
of about 0.5 mV then decided the result, and it changed with the simulator's
step limit (3 errors at typical with 0.5 ns, none with 1 ns). The bench now
holds the input 5 mV from the threshold, the residue that a released node
misread in the plan's review.

## 17. ngspice control language

In a `.control` block `>` inside `let` is taken as output redirection and `&`
is no logical AND, so the benches compare with `gt` and `lt` and combine with
products.

## 18. Whole converter stops with a raised truncation tolerance

XSPICE holds trtol at 1 in any deck with 'A' devices, and raising it again
(`set xtrtol`) roughly halves the time points of a whole-converter run. With
xtrtol of 2, 4 or 7, gear or trapezoidal integration, and with rshunt, gmin,
abstol, vntol or itl4 changed, the run stopped on 'timestep too small' at
879 ns, a P1 falling edge (1129 ns in some settings, 262 ns with an earlier
cut of the cells). The SHA with either MDAC alone passed. The cause is not
isolated, so the converter benches keep trtol at 1 and split the 32-sample
record into four runs side by side to hold the wall time of one run to under
an hour.

## 19. Comparator memory through its output stage

The StrongARM outputs drove the Q and QB pull-up PMOS directly, so their load
followed the held Q, and any decision within about 20 mV flipped the previous
output. All three flash decisions 5 mV from the threshold of T9 came out wrong.
The outputs now drive only the set/reset inverters, and Q and QB are NMOS
pull-downs into a cross-coupled keeper. The hysteresis is below 0.5 mV at every
corner.

## 20. Decision time that hid a wrong decision

The flash bench timed the first crossing of T9 after the strobe without
checking where T9 started, so a wrong earlier decision read as 0.017 ns. The
bench now adds 1 s unless T9 sat on its old side just before the strobe.

## 21. Clock edges counted twice by the encoder bridge

In the whole converter VALID rose three clock periods early and the stage codes
came out misaligned. The encoder's input bridge had thresholds of 0.5 and
0.6 V, and a time point inside that band gives an unknown, so Verilog saw each
CLK edge as two (1 to x, x to 0). The bridge now has one threshold of 0.55 V.

## 22. Sine stimulus at twice full scale

The first whole-converter SNDR run clipped at codes 0 and 1023 with an apparent
gain of two, because the bench took the -1 dBFS level of a 1 Vpp full scale as
a peak differential amplitude of 0.89 V instead of 0.45 V. The adc bench now
sets the peak to half of the full-scale span, and the power-down bench's idle
sine was corrected with it.

## 23. Whole converter stops after a CLK fall at fast_hot

At fast_hot every whole-converter run stopped on 'timestep too small' 0.3 ns
after a CLK falling edge (375.3 ns in the trial decks, 1.3753 us and later in
the sign-off run), at the tight and at looser tolerances alike. The same deck
without the encoder ran through, and so did the deck with only the encoder's
input bridges at a truncation tolerance of 7, so the stop comes from the
XSPICE bridges while trtol is held at 1. No bridge input was near its
threshold at that time, and moving the clock bridge to the ideal source, a
hysteresis band or longer bridge delays changed nothing. The converter decks
now raise trtol to 3 (xtrtol) and place a breakpoint every 0.5 ns over the
16 ns after each CLK edge. At trtol 7 the run stopped 1.6 to 4.5 ns after a
CLK edge at typical even with breakpoints every 0.25 ns.

## 24. Reference nets without capacitance

The residue and threshold decks stopped on 'timestep too small' at node vrefp
once their tolerance was relaxed, because the reference nets had only the
50 ohm source resistance and the switch junctions on them. The reference and
common-mode nets now carry their estimated wire load (300 fF each across the
macro) in adc_core and in every deck that drives them.

## 25. Comparator offsets far beyond the budget under the kit's mismatch

With the kit's mismatch at slow_cold, the comparators' input-referred offsets
were 40 mV to more than 128 mV (27 of 43 thresholds of one sample beyond the
+/-128 mV search), against a sigma of 4 mV in the DNL budget, and cmp_edge
with two mismatch samples gave 12 and 22 wrong decisions. The input pairs,
with their sources at VSS and gates near VCM, gain little before the
minimum-length latch devices regenerate, so the latch and clock-switch
mismatch sets the offset. Without mismatch the outer thresholds also land
about 2.5 % short of nominal from the pairs' nonlinearity. Two redesigns were
tried and not kept: a dynamic two-stage cell with PMOS pairs on source clock
switches reached 3.9 mV rms at slow_cold but kicked the ladder taps by 40 mV
(4 mV before), so T9 misread; a static preamplifier with one NMOS and one PMOS
half per pair kept both devices on at every threshold but found no operating
point in the comparator banks and loaded each input with about 42 fF. Open:
the comparator is to be redesigned.

## 26. Comparators repeat their last decision at a 40 ns strobe period

In the threshold search the comparators repeated their previous decision when
strobed every 40 ns. The search strobes every 100 ns, as cmp_edge does.

## 27. Two MDACs in one deck find no operating point

A deck with both MDACs and the SC CMFBs found no operating point ('Transient
op failed'). The residue deck of the mismatch bench starts its transient from
zero (uic) and spends one warm-up cycle before the first measured residue.

## 28. No operating point in power-down at slow_cold

The whole converter found no operating point in power-down at slow_cold with
the bench's inputs, because the gated rails of sha_core, mdac_array and the
comparators, VCMI, the summing nodes and bottom plates, and the OTA's gated
rail and CMFB capacitor plates were held only by leakage. Every gated rail is
now clamped to VSS by PD, VCMI is tied to VSS, the top-plate, midscale and
feedback switches close in power-down so that the summing nodes sit at VCMI
and the bottom plates at VCM or the OTA outputs, and the OTA ties its gated
rail, CMFB plates, VC, VCB and inner bias nodes to VSS. The top plates wake at
VSS, so the first P1E pulls VCMI down once by charge sharing (about 7 pF of
top plates against 1.9 pF of decoupling), and the replica restores it within
100 to 150 ns, inside the pipeline flush.

## 29. PMOS cascode in triode at fast_hot

The OTA's PMOS cascode XM3 sat in triode at fast_hot (-20 mV of Vds - Vdsat),
because its bias was a fixed resistor drop that grows with the bias current
over corners while X1 follows VDD - Vsg9. The folding sources now run near
weak inversion on their own diode, and the cascode bias is a denser diode over
a small drop, so the headroom of XM2 follows its own Vdsat.

## 30. OTA supply header dropping 40 mV

The 40/0.13 um header of the OTA dropped about 40 mV at typical, not the 15 mV
its comment claimed, and took that from the second stage and the tail. It is
now 120/0.2 um, which at fast_hot leaks about a quarter as much per unit of
drive as a minimum-length device.

## 31. OTA gain limited by the NMOS folding side

The first stage's gain over the full residue swing was limited by the NMOS
cascodes (intrinsic gain about 18 over about 8 kOhm of sink). Longer cascodes
(64/1 um) and sinks (120/2 um) raised the smallest incremental gain over
r = +/-1 from 65.9 to 74.8 dB at slow_cold.

## 32. Output common mode set by an open-loop replica

The SC CMFB held the output common mode at VCM + (VC - VCB), with VCB from an
open-loop replica, so it sat up to 31 mV from VCM. VCB is now a diode that
carries a copy of the control device's current at VC through a low-voltage
cascode mirror, so VCB equals VC. A plain mirror left 9 mV at fast_hot, and a
stacked cascode starved the copy at slow_cold (11 mV). During the wake-up
preset the replica still drives VCB, as before.

## 33. Power-down ties fighting the CMFB refresh

Ties of the CMFB capacitor plates to VSS in power-down met the refresh
switches, which P1 still closed, and drew 75 uA from VCM at slow_cold. The
refresh is now gated by ACT (RDY high and PD low).

## 34. OTA gain read from an unsettled residue

With 250 ns phases, the r = -1 point of the full-swing gain bench had not
settled at slow_cold and gave a false 65.9 to 69.3 dB. The bench's phases are
500 ns, and its small step for the unity-gain frequency sits 300 ns into the
amplification, clear of the start-up transient.

## 35. Comparators keep an old decision at fast_hot in the converter

At fast_hot some SUBADC1 comparators kept the decision of the previous strobe
when the input moved from near +1 to near -1 of full scale (T1 read 001f
where 0000 was right, a code 267 LSB off), and flash thermometer words came
with bubbles. The SHA output was settled at the strobe. The comparators whose
input devices sit far above threshold (gates near 0.87 V at 1.32 V) fail to
overwrite the set/reset latch. Buffering the latch outputs from the T lines
changed the error but did not remove it, so it was not kept. Open: the
comparator is to be redesigned.

## 36. Fast settings stop at some edges of the final circuit

With the final cells the fast settings still stop on 'timestep too small'
now and then: at typical in one of the two adc runs, and at slow_cold in the
wake-up run released at CLK high, 2.74 ns after the CLK rise at 2.125 us
('cause unrecorded', as in section 23). The converter benches run such a
deck once more at the steady settings (trtol 1), which ran through in each
case, and print the count as retries. A retry costs the stopped attempt's CPU
on top, so the cause is still worth isolating.

## 37. Sparse 1.3 stops the slow_cold converter decks

At slow_cold one of the two adc runs stopped on 'timestep too small' at both
settings: the fast ones 2.75 ns after the CLK rise at 2.125 us, the steady
ones at 455 ns while RDY rose through mid-rail ('cause unrecorded'). No node
snapped there. A copy of the steady deck without the encoder stopped at the
same time with trouble at VREFP, as did copies at reltol 1e-4 and with a
1 Tohm shunt on every node, so neither the bridges nor the tolerance caused
it. The same deck factored with KLU ran through, and so did the fast deck past
2.6 us. Every converter setting and both mismatch decks now select KLU
(`.options klu`). KLU also gave the same MDAC residues within 10 nV and the
same bank thresholds to the digit, for about a fifth less CPU in the MDAC
deck. .noise still needs Sparse.

KLU alone did not hold. With the encoder out of the deck (section 39) and the
new OTA, the fast run of the other phase stopped at 454 ns, again with trouble
at VREFP as RDY rose, and in a copy that held the step to 10 ns it ran past
RDY's rise but stopped at 2.128 us, 2.7 ns after a CLK rise. (The default
largest step is the 5 ns print step, so the 10 ns copy was no tighter, and
the two stops only show how the failing edge moves with the step history.)
The ladder resistors' models warned there of a voltage above their 9.9e9 V
limit, so a Newton iterate diverged on a ladder node, and 10 pF of decoupling
on the reference nets in a copy did not prevent it. The cause is not
isolated. A third attempt at the tight settings would cost up to an hour of
one core at slow_cold, so a run that stops at both settings gives no figure
and its row stays listed.

## 38. The OTA's first stage remembers the last residue

The settled residue was 0.6 % short at r = +/-1 at every corner (0.37 to
0.40 LSB against 0.25), and the OTA's loop gain explained only a fifth of it.
Integrating the current into the OTA's inputs over an amplification showed
0.5 to 0.8 fC of differential charge leaving the summing nodes. While the
stage samples, its OTA runs open loop with the outputs shorted, and the short
pulls the first-stage outputs X1A and X1B through the 3 pF Miller capacitors
by about 0.4 V against the last residue. The input pair's drains follow by
13 mV, so the pair's gate charge at the moment the top plates open depends
on the last residue and moves onto the summing nodes once the loop closes.
In the converter this leaves 0.6 % of one residue in the next. A switch pair
now shorts X1A to X1B in the OTA's sense phase, as the outputs are shorted.
At typical the static error fell to 0.12 LSB, the remainder being the OTA's
finite loop gain, and the settling error from 0.0029 % to 0.0016 %
(`signoff sim signoff/arnad.toml mdac_settle --corner typ` on a scratch copy
with the switch, schematic). In the CI run of commit cab95ee, with the drawn
OTA and array, it is 0.157 to 0.186 LSB over the corners.

## 39. d_cosim stops the slow_cold decks after a CLK rise

With KLU the slow_cold adc run still stopped at the fast settings, now
2.68 ns after the CLK rise at 8.875 us ('cause unrecorded'), and ran again at
the steady ones, which doubled its CPU. The same deck without the encoder ran
through to 8.95 us at the fast settings in 1,031 CPU s. Holding the
thermometer lines in a bench-only sample-and-hold, so that the bridges saw
them change only 100 ns after each edge, moved the stop to 1.628 us, again
2.7 ns after a CLK rise, so on that deck the stop came with the XSPICE
instances. (The other phase's deck later stopped near the same edge without
them, with trouble at VREFP, section 37.) The encoder drives nothing analog,
so the converter decks no longer hold it. The bench writes the CLK, reset, PD and
thermometer lines of the finished run, and tb/encoder_replay.sv, which
replaces tb/encoder_cosim.sv, runs the encoder in Icarus on their crossings
of 0.55 V. On the first 2.6 us of a slow_cold run the replay gave the same
five codes and the same decisions at every CLK rise as d_cosim had.

## 40. Comparator offset, outer thresholds and memory

The two-pair StrongARM with its pair sources at VSS gave 104 mV rms of
offset at slow_cold, because its pairs gain almost nothing before the
minimum-length latch regenerates. The cells tried on the way to the present
one failed as follows, each on the schematic.

- A double-tail comparator with drain switches at both polarities: the
  integrating nodes shared charge with about 50 fF of input-device drain
  against 5 fF and collapsed within 0.3 ns, so the decision followed that
  glitch and the set/reset latch's load, with the wrong sign at +/-5 mV.
- A complementary preamplifier with diode loads: the diodes strong enough to
  hold the common mode against the NMOS and PMOS current imbalance also set
  the gain, which stayed below 1.
- A preamplifier switched on at the strobe: its channel charge kicked the
  inputs and taps at every strobe, and its outputs took over 1 ns to settle
  at slow_cold, so the latch decided on its own load, toward the old state.
- A double-tail second stage behind a static preamplifier: the winning
  output stopped at 0.7 V at typical, because the device that holds it low
  never turns off.
- A PMOS-input StrongARM: its kick lifted the preamplifier outputs to 0.6 V,
  and it could not resolve 0.25 mV at slow_cold.
- The first static preamplifier, with 0.15/8 um loop devices, ran on 0.6 uA
  at slow_cold and did not recover from full-scale steps within the 76 ns of
  cmp_edge (1 middle and 2 outer errors). Its loop devices are now 0.3/2 um
  on a 1/1 um tail, 2 to 12 uA over corners.
- At fast_hot the StrongARM's internal nodes rested up to 0.24 V apart in
  reset, because the input pair ties one of them to the floating tail, and a
  decision 5 mV from T15 followed that difference at the first strobe after
  a full-scale change. A switch now equalises them in reset.

The present cell runs a complementary differential-difference preamplifier
all the time, with a common-mode loop that holds its NMOS and PMOS halves at
equal current, so the outer thresholds move by less than 1 mV when the input
common mode is 10 mV off VCM. Its offset is 2.60 mV rms at slow_cold
(cmp_offset, schematic, CI run of commit cab95ee). Each
input now loads its source with 56 to 82 fF, against 45 to 52 fF before and
the 10 fF that the OTA, residue and mismatch benches had assumed, and those
benches now load the MDAC and SHA outputs with 1.1 pF per side for SUBADC
and 1.2 pF for the flash.

## 41. Drawing MDAC1

The drawn OTA, array and MDAC1 pass the kit's DRC and match their
schematics. The faults met on the way, each found by a check:

- Metal painted over a via afterwards replaces the via in Magic, which left
  OUTP, OUTN, SUMP, SUMN, PA and VCM open between the array and the OTA. Every
  via cut is now painted last.
- Magic writes rppd without the EXTBlock layer (111/0), and in a later GDS of
  the same session also without pSD, so LVS found no resistor. A KLayout pass
  after each GDS is written adds both over every rppd body.
- An early array ran OUTP beside SUMN's drop: 1.43 fF from SUMN to OUTP
  against 0.41 fF from SUMP to OUTN. That stray feedback raised the residue
  gain by about 0.6 % and hid the finite-gain error (0.10 LSB of static error
  at typical against 0.40 on the schematic). The outputs now leave left of
  the summing drops with a grounded line between, and the strays are below
  0.24 fF.
- Folding the OTA's sink diode XD0 into 4 um fingers changed its ratio to the
  sinks' 10 um fingers: VC moved from 0.620 to 0.727 V and the CMFB margin
  fell from 68 to 43 deg. Every single-finger device is now drawn as written.
- The CMFB nets carry 60 to 125 fF of wiring against 198 fF capacitors, and
  the drawn OTA's CMFB margin is 37.5 deg at typical against 68 on the
  schematic (with the old comparator load). Removing that wiring in a copy
  gave 62.5 deg.
- Adding the stage-1 reset switches doubled the wiring of the switch-control
  lines S and SB (S from 30 to 65 fF, SB from 23 to 59 fF, 27 fF between
  them), whose drivers are minimum-size gates. The output common mode then
  jumps 7.6 mV at each P1 edge and is still moving when ota_loop's kick
  arrives, and the CMFB margin read -10.75 deg at typical on the extraction
  of commit ce3cded. Copies of that extraction with wiring removed gave 68.9
  deg without the S and SB wiring alone, and 58.3 deg without the CMFB nets'
  wiring alone (ota_loop at typical, extracted, scratch copies). In the CI
  run of commit cab95ee, with the 1.1 pF comparator load, the drawn OTA reads
  -26.5 to -60.6 deg of CMFB margin, 47.2 deg of differential margin at
  slow_cold and up to 20.5 mV of common-mode error. Larger S and SB drivers
  and a redrawn control zone are the fix still to be made; the rows are
  listed.
- Magic's cap generator limits a side to 30 um unless told otherwise, which
  clamped the 44.7 um Miller capacitors. They are drawn with wmax and lmax of
  75 um (MIM.g allows 5,625 um2).
- The unit capacitors' summing lines carry about 62 fF per side against the
  20 fF that the schematic estimated, half of it coupling between
  neighbouring P and N top plates. A continuous shield raised it to 76 fF, so
  the shield lies only under crossings.

## 42. Mismatch searches started short of the outer thresholds

Each threshold search of the mismatch bench holds its start value through
1 Gohm onto the integrating capacitor. At the operating point that node was
loaded, so the outer searches of the two-sample trial
(`signoff sim signoff/arnad.toml mismatch --corner slow_cold --samples 2`,
schematic) started 0.19 V inside their nominal thresholds, and 14 of 43
thresholds fell outside the +/-128 mV search. The start resistor is 10 Mohm
now, whose 10 ms of leak moves the search by under 20 uV. In the CI run of
commit cab95ee every sample that ran had all its thresholds inside the
search. Most samples there still stop on the bench's 0.5 mV limit of
threshold bracketing, because the present comparator's decisions near
threshold repeat only to about 0.6 mV; that row is listed.

## 43. The drawn OTA's margins and common-mode error

Section 41 left the drawn OTA with 58.9 deg of differential margin at typ
and 47.2 deg at slow_cold, -26 to -61 deg of CMFB margin and up to 20.5 mV
of output common-mode error (CI run of commit cab95ee). Three causes were
found on copies of the typ and slow_cold extractions of ota_loop, each with
a group of coupling capacitors removed or a device changed.

- In the shared logic zone the CMFB nets lay below every switch control, so
  the NMOS switch gates' drops (S, R, PRE, ACT, TIE) crossed all of them and
  the PMOS gates' drops (SB, RB, PREB, ACTB) crossed none. S then coupled
  about 0.4 fF more than SB into each Cr plate and 1.1 fF more into VC, and
  each P2 edge left a net charge on VC: the common mode stepped by about
  5 mV at every P1 edge and rang. Removing the couplings of S, SB and SEN
  to every analog net gave 53 deg of CMFB margin at typ. The CMFB tracks now lie
  between the PMOS gate lines above and the NMOS gate lines below, with two
  spare tracks on each side and the driven nets (VCM, OUTP, OUTN) at the
  group's edges, and each switch's gate line lies on the track next to its
  own row. The S line to the stage-1 reset switch ran on Metal4 under the
  sense capacitors' bottom plates, which were VC, and gave S 1.3 fF more
  than SB into VC. VC and the Cr plates on its side are now the top plates,
  shielded by the driven plates below. The S and SB couplings into VC now
  agree within 0.12 fF and into each Cr plate within 0.1 fF. Larger S and
  SB drivers alone did not help (-26 deg).
- About 200 fF of wiring on each X1 node (the stage's cascode bias lines,
  the other side's X1 and folding nodes) and 108 fF on each Miller zero node
  lowered the second pole at the SHA's feedback factor of 0.88. Removing the
  X1 wiring in a copy gave 72.6 deg at typ, and a 1.4 times larger second
  stage gave 68 deg at typ and 65 deg at slow_cold. The second stage now
  runs 210 uA a side (M9 40 um, M11 42 um, the old densities), which costs
  about 0.4 mW over the three OTAs. A larger zero resistor lost margin.
- The bench itself read the CM kick's overshoot against a baseline that
  moved: the edge disturbance above, and at slow_cold the common mode's
  convergence from the preset estimate, which was still 11 mV short of VCM
  at the kick. ota_loop now runs each loop twice on its own bias, kicked and
  unkicked, and judges the difference, on the same time points.

With these, the drawn OTA gives ota_stability 71.5, 71.0 and 65.9 deg at
typ, slow_cold and fast_hot, cmfb_stability 58.3, 53.4 and 58.7 deg, and
ota_cm_error 6.26, 7.00 and 10.49 mV
(`signoff sim signoff/arnad.toml ota_loop --corner typ` and `ota_ac`, at
each corner, drawn OTA of commit 3d5bf83). The common-mode error at fast_hot
is still 0.49 mV over its limit and is listed (doc/attempts/ota_cm_error.md).

## 44. Long steps across RDY's rise at slow_cold

The drawn MDAC1's residue bench stopped at slow_cold on 'timestep too small'
at 432 ns, with trouble at pd, and the converter decks stopped now and then
at the steady settings with trouble at VREFP (section 37). Both are one
failure. The bench's long phase took a 19 ns step from 432 ns, across RDY's
rise at 451 ns. The first Newton solve of that step put the OTA's preset and
active decode about 3.4 V below VSS, the CMFB reference copy went to
hundreds of volts by the fourth iterate, and the iterates reached NaN. The
kit's PSP103 has no voltage limiting to damp such steps, and every shorter
retry starts from the NaN, so the step shrinks to nothing. In the converter
decks the same runaway starts in the clock generator's enable latches. The
named node is only the first free node of the netlist (pd in the residue
bench, vrefp in tb/converter.inc), and the rppd warnings of voltages above
9.9e9 V come after the runaway, not before it. This was found with a copy of
PSP103 that printed its terminal voltages, on a copy of the run's deck cut
to the long phase, outside the project.

The circuit itself stays within 35 mV of the rails there, with a 2 ns bound
on the step. The residue bench and the converter decks now have a bench-only
pulse source with a breakpoint every 2 ns over the 800 ns after the
power-down release. The drawn MDAC1 gives 0.0350 % at slow_cold, and
0.0037 % and 0.0012 % at typ and fast_hot as before
(`signoff sim signoff/mdac1.toml mdac_settle --corner slow_cold`, then typ
and fast_hot, extracted, OTA of commit cdfca9b). At slow_cold the figure
moves to 0.0293 % with a 2 ns bound over the whole long phase, so it carries
about 0.006 % of numerical uncertainty. A converter deck of
arnad/converter.py at the steady settings, cut to the first 700 ns, ran
through the release with the breakpoints (RDY 358.6 ns after it at
slow_cold) and stopped at 455 ns without them.

Two hazards were seen on the way and are not yet mended: RDY overshoots VDDA
by 67 mV at slow_cold, and R dips to 0.40 V for about 1.5 ns at the wake-up
because PRE falls before ACT rises, which half-opens the refresh switches.

## 45. The mismatch bench's own search and start

In the CI run of commit cab95ee, 29 of the 40 mismatch samples gave no
figure and 2 failed with 14.8 and 222 LSB. None of it was the converter.

- Bracket stops (18 samples). Each search step was scaled by the
  comparator's output Q, whose high level is the gated rail (1.0725 to
  1.077 V at slow_cold), so every step down was 0.3 to 0.7 % short and the
  search came back 0.53 to 0.70 mV above its start after the first step up.
  No comparator ever read high below an input that it read low. The bench's
  integrator now steps on the sign of Q and integrates from zero on top of a
  fixed start. A smaller real effect stays: the comparator still settles 70
  to 90 ns after a 2 to 8 mV input step, and three searches of one sample
  along different paths found thresholds up to 0.6 mV apart. Each bracket is
  widened by 0.5 mV for it, and DNL is judged at the worse end of every
  bracket (dnl_max_lsb), with dnl_mid_lsb beside it.
- The two failing samples found no operating point in the banks deck, and
  each search start then charged through 10 Mohm onto 1 nF, so 30 and 13
  thresholds fell outside their searches. The latches now have a starting
  guess, and the start is fixed.
- Residue deck stops. Every stopped MDAC deck stopped 320 to 370 ns into a
  start from zero, while the bias raised RDY (section 44 has the same
  runaway). The deck now starts from the power-down operating point,
  releases PD at 5 ns, samples only in the first cycle and places
  breakpoints every 10 ns from 250 to 500 ns.
- Banks deck stops 0.3 ns after a strobe, in the ladder. A first-order Gear
  rerun goes through but moves thresholds by up to 1.23 mV, so it is used
  only after a stop, with brackets widened to 1.5 mV.

Eight samples at slow_cold then all passed, with dnl_max_lsb 0.25 to 0.49
and 142 to 232 CPU s a sample
(`signoff sim signoff/arnad.toml mismatch --corner slow_cold --samples 8`,
schematic residues and thresholds with the drawn OTA and array, commit
fb8ac19). The 60 CPU s of the plan is not met: the residue deck alone
spends 115 to 125 s on about 1,580 transistors over ten cycles.

## 46. OTA gain at 1.08 V and 85 C

The drawn OTA gave 57.3, 59.2 and 55.6 dB of gain over the residue swing at
1.08 V and 85 C with typical, slow and fast devices, against 68, while the
three sign-off corners gave 73.3 dB or more
(`signoff sim crossings/crossings.toml ota_ac --corner tt_hot_low_supply`,
`ss_hot_low_supply` and `ff_hot_low_supply`, drawn OTA of commit 734f8ab).
No bench had run typical or slow devices at that crossing.

Cause: the NMOS cascodes XM5A and XM5B sat 35 to 57 mV inside their knee
over the whole swing (schematic, ss at 1.08 V and 85 C), and the output PMOS
XM9 reached its knee at the top of the swing. The cascode gate was a replica
of M5 over an 85 um rppd, whose drop is the bias current times a resistor.
The constant-gm bias current rises at 85 C, so the folding node stood 0.28 V
above ground while M7 needed about 0.24 V. X1 sits at VDDI - Vsg9, about
0.40 V there, so M5 had 0.12 V against a Vdsat of 0.15 V.

Fix, in four parts:

- The resistor under the replica is an NMOS, 1.1/1 um with its gate at VCN.
  Its drop follows the Vdsat of M7 over corners and no longer grows with the
  current: the folding node moved from 0.28 to 0.26 V at ss, 85 C, and from
  0.34 to 0.29 V at ff, 85 C, and from 0.20 to 0.19 V at slow_cold
  (schematic).
- IBIAS lands on a 2.5 um diode instead of 2 um, the other mirrors grown
  with it, so the 42 um stage-2 sinks run 16.8 instead of 21 times IBIAS
  (about 245 uA a side at typ) at 80 % of the density, and their Vdsat fits
  the lower half of the swing. With the lower current and M9 at 48 um
  instead of 40 um, Vsg9 falls and X1 rises over the NMOS cascode.
- The PMOS cascode's resistor is 19 um instead of 26 um, which gives M3 back
  from M2 the room that the higher X1 takes at fast_hot.
- The header is 180/0.2 um instead of 120/0.2 um, for about 15 mV more VDDI
  at 1.08 V and 85 C.

X1 = VDDI - Vsg9 has to clear the NMOS cascode at 1.08 V and 85 C and stay
under the PMOS cascode at fast_hot, and Vsg9 is lower with fast devices, so
the window is narrow. A first cut with a 3 um diode (14 times IBIAS, about
200 uA a side at typ) and M9 at 40 um met ota_gain everywhere and
ota_headroom at the sign-off corners, but its SHA loop lost 17 deg at
slow_cold, 53.6 deg against 60, where the
second stage ran only 130 to 150 uA (`signoff sim signoff/arnad.toml ota_loop
--corner slow_cold`, drawn OTA, uncommitted). The 2.5 um diode and the wider
M9 give back gm2 at the same X1.

On the drawn OTA, gain is now 76.4, 76.2 and 76.5 dB at typ, slow_cold and
fast_hot, headroom 77.7, 56.8 and 62.5 mV, ota_stability 70.9, 67.6 and
65.4 deg and cmfb_stability 55.9, 52.7 and 56.4 deg
(`signoff sim signoff/arnad.toml ota_ac` and `ota_loop` at each corner,
drawn OTA of commit 4c870f8). At 1.08 V and 85 C the gain is 71.0, 71.4 and
70.4 dB with typical, slow and fast devices (`make crossings
BENCHES=ota_ac`, doc/crossings.md, commit 4c870f8). The headroom there is
still 21.3, 33.8 and 9.0 mV, the output PMOS near its knee at the top of the
swing, and that miss is listed under crossings_ota.
