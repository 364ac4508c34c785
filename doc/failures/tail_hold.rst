Tail hold through the charge sharing
====================================

The firing pair's tail (tail_p) used to float from the end of one access into the next. Every
access ends with the full header on, so tail_p entered the precharge at the supply and bled
through the pair into the latch nodes and the lines for some 6 ns, which the follower had to
absorb. The sense core now holds tail_p at vpre through one nfet_01v8 switch on pre. pre is low
whenever wen is high (the precharge interlock), so the switch is open during a write and the
write driver cannot reach vpre through isolation, the latch node and the pair.

A hold that lasts from the precharge until saeb fires the pair was tried first, as two switches
in series on saeb and on the complement of wen. It makes the bitline heavier and the read's
signal smaller.

Cause
-----

The pair's drains and gates are all on the latch nodes. When a node moves above a held tail,
that node becomes the source of its pair device, whose gate sits on the other node, so the
device conducts in weak inversion with the signal as its gate drive and drains the node into
vpre for as long as the hold lasts. A floating tail charges up behind the node and the current
stops. No held level avoids this. A tail held above the nodes feeds both of them instead.

Figures
-------

Full trim bank on sa, bitline plus latch capacitance from the capacitance bench, and the read's
signal of a one from the readout bench. The columns compare the hold until saeb fires with the
hold on pre alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Held until saeb
     - Held on pre
   * - bitline_ff
     - tt
     - 28.78 fF
     - 25.61 fF
   * - bitline_ff
     - ss_cold
     - 29.04 fF
     - 25.43 fF
   * - bitline_ff
     - fs_cold
     - 32.26 fF
     - 27.94 fF
   * - bitline_ff
     - ff_hot
     - 41.63 fF
     - 27.39 fF
   * - signal_one_mv
     - ss_cold
     - 119.5 mV
     - 120.0 mV
   * - signal_one_mv
     - ff_hot
     - 167.0 mV
     - 176.3 mV

With no hold at all the capacitance bench read 27.35 fF at ff_hot, because in that bench the
tail floats from the start either way. The charge-sharing unit test, whose read develops for
14 ns before iso falls, gave 147.9 mV against 177.8 mV from the equation with the long hold
(16.8% apart, over its 10% tolerance).

Every figure is from the schematics of all five blocks, which carry no wiring, from ``signoff
sim signoff/meabit.toml capacitance --corner CORNER --schematic`` and likewise readout, run on
2026-12-21 on copies of the project that differed only in the hold's gate, and from the unit
test tests/test_charge_sharing.py on the long hold. The copies were not kept.

Fix
---

The hold ends when pre falls. The wordline rises after that, and from then until saeb fires the
tail floats from vpre, a known level, so every access starts from the same tail whatever the
access before it did.

The hold on pre alone still leaves a floating tail through the share, and that tail now starts
at vpre rather than near the supply. The charge-sharing unit test develops its read for 14 ns
before iso falls, and over that time the high latch node charges the tail through the pair. It
read 165.9 mV against 201.3 mV from the equation, 17.6% apart, where it read 184.8 mV against
198.8 mV before the hold. With iso falling 3 ns after the wordline instead, it read 177.8 mV
against 201.3 mV (11.7%), in a copy of the deck that was not kept. The test is kept as a listed
miss (tests/test_charge_sharing.py, unit tests of 2026-12-21, schematics).

The restoring pair's tail
-------------------------

With tail_p held, the trim bench's history reads (the note on the residual offset moved by the
access before a read) still moved. A probe of one failing die at tt, in a copy of its deck with
more nodes saved, showed tail_p at 0.575 V when acc rose both from the operating point and in the
cycle after an access, but tail_n at 0.402 V from the operating point against 0.212 V after an
access and 0.223 V after three idle cycles. The footer leaves tail_n at 0 V after every access,
and the restoring pair recharges it only slowly in weak inversion.

A switch on pre that held tail_n at vpre took the history out. On the schematics, four dice at
tt went from three in error to one (``signoff sim -j 2 signoff/meabit.toml trim --samples 4
--schematic --corner tt``), and with the drawn core's wiring and the new bank in place of the old
(the extraction with those devices swapped in), six dice at tt had none in error. It also left
the restoring pair fully off when the latch fires, and with the header then at four times the
bias diode, a near-balanced access at ss_cold no longer resolved within the 7.5 ns that the trim
bench allows. With the single long nmos in the output buffer (the note on the lighter output
buffer), 2 of 6 dice failed their residual's bisection at ss_cold with the switch and none of 20
without it. With a stacked buffer nmos and the footer doubled, 1 of 6 still failed, and the
switch was taken out. These runs were ``signoff sim signoff/meabit.toml trim`` at ss_cold on the
extracted core with and without the switch, and on copies of that extraction with the footer
doubled or the switch removed, 2026-12-21; the copies were not kept.

Once the header was raised to five times the bias diode (the note on near-balanced accesses),
the hold went back in as xhold_n, which ties tail_n to tail_p, and through xhold to vpre, while
pre is high. The note on the residual offset in the first read after an idle gives its figures.
