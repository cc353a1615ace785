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
