Design failures
===============

Each failure met while the first cut was built, with its cause and its fix.
All were seen on the schematic, in development runs of the named bench with
``signoff sim`` or in hand runs of one block, and the figures come from those
runs.

Bias
----

- The beta multiplier sat at zero current. The mirror drain was wired to an
  open node. It now goes to the pMOS diode.
- VCM moved from 0.21 to 0.35 V over the corners with a 1u/4u diode, because
  the constant-gm current moves by about 50 %. A 12u/4u diode sits where the
  threshold's fall with temperature cancels the rise of the overdrive, and
  VCM now stays within 0.27 to 0.29 V (startup bench at the three corners and
  four crossings).
- Returning the VGB replica current into VCM shifted VCM by the current times
  its output resistance. A separate diode stack (vcmr) now takes it.
- VGB had 4.7 kohm of output resistance at ss, 47 ns into the lo_bias
  returns. The replica current was raised from 30 to 40 uA.
- Open: the reference current follows the process, 6.0, 10.1 and 15.8 uA at
  ss, tt and ff (startup bench), because the core runs in strong inversion. The
  OTA mirrors it by about 190, so it draws 2.63 mA at ff against its 1.9 mA
  target (loop bench). A weak-inversion core only moved ss to 0.83 of typical
  in a quick sweep.

OTA and TIA
-----------

- The operating point latched with the outputs near 0.68 V. A fixed share of
  the first-stage load with a high input common mode, which follows the
  outputs through Rf, starved the tail. The CMFB now sets the whole load.
- The outputs then latched at VDDA with the input pair off. A 20 uA pull-up
  now feeds each first-stage output.
- The common-mode loop had -2 degrees of phase margin, from a slow CMFB gate
  node and an error amplifier without degeneration. The error amplifier now
  has a split tail with a resistor between the sources, shorter loads
  (L 0.7u) and capacitors across the sense resistors.
- The output common mode moved by up to 90 mV whenever the mirror geometry
  changed. Equal finger widths and a trimmed load-to-diode ratio fixed it.
- The output nMOS came within 13 mV of triode at ff. It was widened to 400u
  and the common mode recentred.
- With 2u reset switches the TIA still had a gain of 4.4 in reset. The
  switches are now 10u.
- Open: the open-loop DC gain is 47.8 dB at ff against 50 dB (loop bench).
  Longer first-stage loads collapse the common-mode phase margin.

LO path
-------

- nMOS varactors leaked too much. An inverted unit tunnels 16 nA at ff and
  85 C in a hand run, so the bank drew 0.25 uA at code 15 against its 0.2 uA
  share. pMOS varactors with LOM biased to VSS cut the worst case to 0.06 uA.
- The trim range was short of 8 degrees (7.06, then 7.78), because LOM sits
  near a voltage minimum of the Marchand. The unit varactor was widened to
  W = 7.1u, which gives 8.39 degrees in a development sweep of the balun
  bench over the 16 codes at tt (the trim sweep is not a committed bench yet).

Sequencer and benches
---------------------

- The Icarus model stayed at its initial outputs in d_cosim, since the RTL
  had no timescale. The RTL now sets one.
- A declaration initialiser on PD made no edge, so the outputs stayed
  unknown. The benches drive PD from an initial block.
- The kit-cell netlist of the sequencer failed its operating point at ss,
  -40 C. Its stand-alone deck starts from initial conditions with PD high,
  which clears the flops.
- A deck with two macros under d_cosim ran only the first sequencer, since
  Icarus runs once in a process (the second instance reported no ports).
  Benches that hold two macros (wake and powerdown) use the sequencer's
  kit-cell netlist at transistor level instead.
- ngspice reads ``<`` and ``>`` in a control block as redirections, and does
  not expand ``{param}`` there. Measures use ``abs()`` and node values
  instead.

Corners and the drawn core
--------------------------

Each failure below was met while the review's repairs were made and the core
was drawn, in development runs of the named bench with ``signoff sim`` on the
schematic or the extracted core, as stated.

- The whole sign-off run took 255 CPU minutes. The wake and powerdown decks
  each held two sequencers as kit cells at transistor level, about 400 PSP
  devices a copy against about 100 in the core, and the macro deck ran its LO
  through the whole wake-up. Each deck now holds one macro with the sequencer
  in d_cosim, and the wake bench takes its two clock phases as two wake-ups
  in one record. The wake bench now takes 17 to 18 CPU seconds a corner.
- The first macro deck with a late LO still took 3.6 CPU minutes at tt. Its
  8 ps maximum step held the LO-free wake-up at 8 ps too, 142,000 points in
  all. With reltol 1e-3 and no ceiling the step follows the truncation error,
  but the gain then differed by 0.15 dB from a run at reltol 1e-4. The deck
  now sets a 4 ps ceiling over a record that starts 155 ns before READY; the
  checks of that choice are in doc/costs.rst.
- The supply bench ran over 5 CPU minutes at tt with the same 8 ps ceiling
  over 1.3 us of kit cells at transistor level. It now sets no ceiling, and
  the sequencer and the LO are averaged in separate windows.
- In HOLD the lo_bias switches pushed 0.17 mA from the rails through both
  return resistors into VGB. HOLD now opens the feed from VGB and ties the far
  end of each return resistor to its rail. The first feed switch (4u pMOS)
  made the return time 23 ns at ss against 20 ns. The pass pMOS is now 24u and
  the return resistor 2.9 kohm, which gives 13.6, 17.7 and 10.8 ns at tt, ss
  and ff (lobias bench).
- The bias took 225 ns at ss to bring VCM, VGB and the VDDA current within
  1 % of final (wake bench, bias_settle_ns). The start-up kick drove the
  reference current to 3.3 times its final value, and the loop then settled
  with a time constant near 40 ns, set by the gate area of the L = 2u
  mirrors. With L = 1u mirrors it settles in 128 ns at ss, and the reference
  starts in 49 ns (startup bench). A weaker kick alone traded ss for ff.
- The first bias settling measurement read 344 ns at every corner, the time
  of the IF release, because the release switches move the VDDA current for
  a few nanoseconds before their enable crosses mid-supply. The band is now
  judged up to 5 ns before the release.
- After TRIM stepped 0000, 1111, 0000 the balun phase was still 2.79 degrees
  off 100 ns after the return step (trim_step bench, tt). The minimum-size
  inverter pMOS (0.3u/0.5u) lifted up to 3.9 pF of control-node capacitor back
  to VDDA over hundreds of nanoseconds. The LOM bias resistor was suspected
  first, but 50 kohm in place of 63 kohm gave 2.84 degrees. A 1u/0.13u pMOS
  brings the phase back within 0.005 degree at every corner.
- Magic extracts one device a finger, 716 in all for the three drawn blocks,
  so each bench would evaluate about seven times as many devices. The kit's
  model also divides a device's outer fringe capacitance by its finger count,
  so a finger-by-finger netlist carries that fringe once a finger: the quad's
  gate load was 111 fF a side against 84 fF with the fingers merged (quad
  bench, tt). The benches now take the extraction with parallel fingers
  merged into one device of the same total width and finger count.
- Two ``signoff sim`` runs of one bench at two corners started together
  emptied each other's run folder. Concurrent runs now use separate
  configuration names.
- Open: at ff, 85 C with VDDA at 1.08 V, and at ff with wcs passives, the OTA
  comes within 11.3 and 12.2 mV of triode with the 0.1 V output swing,
  against its 30 mV target (loop bench in make crossings, extracted OTA).
  The OTA draws 2.32 mA at ff, 85 C, 1.08 V against 1.70 mA at tt, since the
  constant-gm reference follows the process, so its overdrives grow where
  the supply is lowest. A reference that tracks the process less is the
  likely fix, and it would also bring down the OTA's 2.69 mA at ff.
- Open: the trim bank spans 7.8 degrees on the extracted core against 8. The
  drawn LOM tree adds about 48 fF of fixed capacitance against the 12 fF
  that the schematic estimated (make trim-sweep).

Model and sequencer flow
------------------------

Each failure below was met while the ring model and the sequencer's flow
were built, in development runs of the named bench with ``signoff sim`` on
the extracted core at tt, unless stated.

- The model first gave 29.0 dB against the transistors' 23.6 dB. It took the
  gate voltage against VSS for the switch law, which is against the channel.
  With the channel at the TIA's input level it gave 24.3 dB.
- The remaining 0.7 dB came from the LO. The balun bench loaded the quad
  without the core's 8 fF of wire on each gate net, and the Marchand is
  sharp enough that this took 5 % off the gate swing (0.575 against 0.544 V
  in the core). bench/lo_path.sp and the model's balun deck now carry that
  load, and the balun bench gives 0.550 and 0.539 V at tt.
- The TIA bench alone sat its inputs at 0.290 V with VCM at 0.274 V, while
  the core has 0.297 and 0.282 V, because the RF pins' 50 kohm bias
  resistors reach the IF nodes through the ring and load the VCM divider.
  The model's TIA deck now holds them, and the model agrees within 0.1 dB at
  every corner.
- IIP2 misses its row, 23.3 dBm at the worst of 10 seeds at tt against
  40 dBm. The TIA's differential-to-common-mode conversion at the IF sets it.
  Four attempts are recorded in doc/model.rst. Resistors from the TIA inputs
  to VCM, tried for a low common-mode input impedance, pulled the VCM
  divider from 0.04 to 0.52 V over ten seeds and were dropped.
- The platform's power grid stopped the sequencer's flow with PDN-0185 on a
  core this small. flow/pdn.tcl draws Metal1 rails with TopMetal1 stripes,
  which are the supply pins.
- The first sequencer bench set its own N_BIAS and N_SETTLE, so a changed
  default in the RTL went unseen. It now takes the RTL's defaults, and
  N_BIAS = 8 gives 78 failures.
- The kit's KLayout DRC of the routed sequencer crashed in one CI run (signal
  11 while KLayout freed its deep-mode shape store, after the checks had
  run), which left the three flow rows without a figure. The deck now runs
  flat on one thread, and its exit status is read together with its log,
  since the deck's script exits 1 for violations and for failures alike. A
  Metal1 sliver planted in a copy of the routed GDS gives one marker.

Input common-mode loop and overdrive
------------------------------------

These were met while the IF amplifier gained its input common-mode loop and
the switches their overdrive, in ``signoff sim`` runs of the named benches on
the schematic and in hand runs of the OTA in its loop.

- The first injectors were opened at their sources while the TIA was in
  reset, so 0.2 mA of supply current appeared at the release and the wake
  bench's bias_settle read 411 ns at ff against 140 ns. The injectors now run
  through reset and series switches cut them from the inputs instead.
- With the input loop holding the inputs at VCM, the output CMFB's own error
  stayed, 19 mV on average and up to 53 mV over 16 seeds at tt, since its
  degenerated error amplifier has little DC gain. A quarter of the
  degeneration put the common-mode phase margin at 38 degrees. A slow
  integrator now moves the CMFB's reference, and the outputs stay within
  10 mV over 16 seeds at each corner.
- The integrator's reference, held at VCM through a switch in reset, drove
  its amplifier's output current into VCM, a resistive divider, and moved it
  by 3 %. Its tail is now off while the reference is held.
- VCM still left its 1 % band in reset, 11 mV high at ss, because the TIA's
  joined inputs and outputs sat at the fast CMFB's offset and the RF pins'
  50 kohm bias resistors carried that offset into the divider. The bias
  resistors are now about 500 kohm of rhigh, and VCM stays within 0.3 % in
  reset.
- bias_settle then read 138 ns at ss, bound by the VDDA current: the new
  mirror devices added about a fifth to the gate capacitance on IBIAS, which
  one 10 uA diode settles. The OTA's IBIAS diode is now two units fed with
  20 uA, and bias_settle is 102 ns at ss on the schematic. N_BIAS went from 9
  to 8 and N_SETTLE from 2 to 3, which keeps READY at 15 clocks and gives
  the IF one more clock after the input loop's release.
- A cap from the integrator's reference to VCM, tried so that the reference
  would track VCM through start-up, coupled the integrator's current into VCM
  and moved it by up to 16 %. The cap goes to VSS.
- The first error amplifier's diode ran at 3 uA, and its node, loaded by two
  20u/0.26u injectors, was the loop's second pole. The input loop's phase
  margin was 54 degrees at ss on the schematic and 51 degrees after
  extraction. The diode now takes 6 uA, the injectors are 15.4u/0.2u at a
  16.7:1 ratio, and the schematic gives 64 degrees at ss for 160 ohm of
  common-mode input impedance at 20 MHz against 120 ohm before.
- Raising VGB by about 0.14 V put more gate capacitance on the balun, whose
  S11 at 6.15 GHz rose to -9.1 dB at ss. The fixed gate trims went from 96
  and 74 fF to 86 and 64 fF, and S11 is under -10 dB at every corner again.
- Taking the first-stage noise toward 5 nV/rtHz on the schematic (input
  pair 800u/1.5u, sinks and CMFB diode three times longer, degenerated
  pull-ups) reached 8.5 nV/rtHz at tt, but the slower CMFB gate node left the
  output common-mode loop with no phase margin. With the sinks twice as long
  it reached 9.2 nV/rtHz at a 31 degree margin. Neither was adopted
  (doc/tia.rst).

The TIA's own second-order product
----------------------------------

These were met while the TIA's own product was traced and cut, in the TIA's
two-tone deck at ss (a copy of the transient part of model_tia, run directly
in ngspice on the schematic OTA and not kept) unless another bench is named.

- First-stage sinks degenerated with rppd (about 650 ohm) cut the sinks'
  share of H2 from 5.8e-4 to 2.1e-4 /V rms at ss, but the degenerated CMFB
  diode slowed the CMFB gate node and left the output common-mode loop at
  43 degrees. Worse, the drop scales with the bias current, which moves 2.6
  times over the corners, so the sinks came within -9 mV of triode at tt and
  the loop bench found no operating point at ff. Not adopted.
- Splitting one common injector sink to the two inputs through matched
  cascodes would remove the injectors' mismatch, but at an input level of
  0.28 V the sink and the cascode together need about 0.26 V of Vds, and the
  cascode sat -113 mV from triode at tt. Not adopted.
- Wider or longer output drivers (at the same W/L), meant to move them
  deeper into weak inversion, raised the product at every corner. The
  product at ff comes from the drivers' dependence on Vds near the edge of
  saturation: with their drains held at a fixed voltage and their current
  copied to the outputs, H2 for a 1 % sink step fell elevenfold at ff.
- 1.4 times the output stage's current halved the product before the input
  resistors but did nothing after them, and at ff it raised it, so the
  output stage keeps its current.
- The input loop's sense pair responds to the square of the differential
  voltage at its gates, so it makes a common-mode product at the inputs
  (1.3 uV for 0.5 mV of differential tone). Feeding it from a resistive
  midpoint of the inputs removed that product and met tia_dm_to_cm on the
  schematic, but it lowered the TIA's part at ff by about 5 dB, and it needs
  the drawn OTA changed, so it was not adopted (doc/model.rst).
- The first input resistors (100 ohm with Rf 3.1 kohm) kept the gain but cut
  the product threefold at ss and 1.5 times at ff. At the same gain a larger
  input resistor and a lower Rf did better at every corner, and 200 ohm with
  Rf 2.1 kohm was kept, about 10 dB of conversion gain below the former TIA.

Quadrature pair
---------------

These were met while the quadrature pair was built, in development runs of
the named bench through ``signoff sim`` with the quad, trim bank and OTA
extracted, at tt unless another corner is named.

- The first coupler was sized from an ideal calculation with 50 ohm loads
  (K 0.47, theta even 20 degrees). With both LO chains as load it left
  4.5 degrees of I/Q phase error at the middle IQTRIM code (iq_lo). It was
  resized with the real loads at every corner (doc/quadrature.rst).
- An LC phase-shift pair moved its I/Q phase by about 10 degrees over the
  corners, because it follows the baluns' input resistance (bench
  quadrature_choice). The coupler was kept.
- An input DC block on the coupler left its input and LOQ with no DC path,
  and the operating point failed with a singular matrix. The baluns' own
  5 pF already block the pin, so the block was removed.
- One bias output into two OTA diodes would have split its 20 uA between
  them and halved both OTAs. bias_pair copies the first diode's current
  into a second output.
- The Q OTA's injector pins were first left open. Their DC sat anywhere
  from 0.19 to 0.99 V, and one operating point at ss fell back to
  ngspice's transient solution. The pins now go to VSS.
- Gear steps of 4 ps damp the LO. In iq_lo they took 2 % off the gate
  amplitudes, and in the conversion bench they moved the I/Q phase by
  0.3 degree. The LO-rate pair decks use trapezoidal steps (doc/costs.rst).
- The pair's macro deck with the single macro's 4 ps ceiling took 11.6 CPU
  minutes at tt, over its 10-minute cap, because the ceiling also holds the
  290 ns before the LO starts (doc/costs.rst).
