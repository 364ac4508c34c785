Lighter output buffer
=====================

Each latch node drives an output buffer whose first inverter is a 0.42/0.15 um pmos and a
0.42/0.5 um nmos. The long nmos holds the inverter's trip near 0.85 V at tt, well above VDD/3,
so the buffer draws little current while the node idles at the precharge level. Its gates put
1.8 to 2.0 fF on each node (the note on the bitline capacitance, breakdown), which counts in the
bitline's capacitance.

To lighten the node, the nmos was replaced by a 0.42/0.15 um device on the node stacked under a
0.42 um device whose gate is at vdd, so that only minimum gates sit on the node. In the
breakdown of the schematics this took the buffer's share from 1.99 to 1.38 fF at ff_hot and from
1.82 to 1.13 fF at tt.

Cause
-----

The stack's trip follows the corner differently from the single long device. From DC sweeps of
the first inverter alone with the kit's models (copies of a scratch deck, not kept):

================  =========  =========  =========
Inverter          tt         ff_hot     ss_cold
================  =========  =========  =========
single 0.5 um     0.855 V    1.014 V    0.726 V
stack, 0.5 um     0.834 V    about 0.89 V  not run
stack, 1.0 um     0.836 V    0.926 V    not run
stack, 2.5 um     0.844 V    1.008 V    0.761 V
================  =========  =========  =========

With the stack at 0.5 um, done came earlier at ff_hot and decision_separation fell to 14.3 mV
against its 15 mV limit. At 2.5 um the trip at ff_hot was back, but at ss_cold it stood above the
single device's and the weak stack slowed the buffer, so done came later. Near-balanced accesses
of the trim bench then did not resolve within the 7.5 ns that it allows: 11 of the 20 samples at
ss_cold failed, with a hold of tail_n also in place (the note on the tail hold). At 1.0 um and
without that hold one of 20 samples still failed at ss_cold, while with the single device none
of 20 did on the same drawn core.

Fix
---

The single 0.42/0.5 um nmos stays. The figures are from ``signoff sim signoff/meabit.toml``
(decision at ff_hot, trim at ss_cold) on the extracted core, 2026-12-21, the failing runs on the
drawn stack, the passing ones on the extraction with the single device in place of the stack.
