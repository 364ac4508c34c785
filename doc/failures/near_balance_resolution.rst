Near-balanced accesses at ss_cold
=================================

The latch fixture judges each access 7.5 ns after acc rises and fails the run when the buffered
nodes have not parted by half the supply by then. On the compact core with the bank of gate
pairs and the tail hold, an access at ss_cold whose input lies within some tenths of a millivolt
of the die's balance can still be unresolved at that time.

What was seen
-------------

- ``make trim-steps`` at ss_cold: accesses at 7.68, 11.49 and 38.44 mV of input, near the
  balance of codes 2, 3 and 11, did not resolve, so the target stopped after its tt runs.
- ``make datasheet-plots``: the offset sweep at ss_cold stopped the same way at code +2
  (7.68 mV), so the datasheet's plots of the offset against code and of the read are still
  those of the former core.
- The residual bisections of the trim bench resolved in all 20 samples at ss_cold in the CI run
  of 2026-12-21, and so did trim_range. Their brackets are 0.16 and 0.2 mV wide, against 0.1 mV in
  ``make trim-steps``, so they come less near the balance.

Two earlier changes made it worse and were taken back: a hold of the restoring pair's tail at
vpre (the note on the tail hold) and a stacked output buffer nmos (the note on the lighter output
buffer). With both gone, 1 of 20 samples still failed at ss_cold with the stacked buffer, and none
with the single nmos.

In the CI run of the latch nodes' precharge (``.ci/run`` on a clean clone, 2026-12-21), the
residual's bisection of sample 15 at ss_cold reached an access 0.08 mV from the die's balance
that had not resolved by then, and offset_trimmed failed.

Cause
-----

A near-balanced access resolves in two phases. The firing pair, fed by the bias-limited header,
raises both nodes together while it amplifies their difference, and done comes when the first
output buffer trips. The restoring pair then regenerates from the difference that the
preamplifier leaves. On sample 15 at ss_cold, in a copy of its deck with more nodes saved, done
came 2.55 ns after iso fell with the nodes 6 mV apart, and the restoring pair took 2.35 ns more,
so the buffered nodes parted by half the supply 0.13 ns after the window closed. Nominal devices
at ss_cold leave about 0.5 ns of the window for an access 10 uV from balance, and a die whose
header current or buffer trip is slow uses that up. Because the bisection steps sit at random
distances from each die's balance, whether a sample meets such an access is a matter of its
draw, which is why earlier runs passed.

Fix
---

The header is now five times the bias diode (40 uA at tt) in place of four. On sample 15 done
came 0.15 ns sooner and the access resolved at 11.18 ns against 12.13 ns, with acc at 4.5 ns
(copies of the sample's deck). On the 20 dice of the failing CI run at tt, edited in the same way,
the untrimmed offsets were unchanged within their 0.8 mV bracket (sigma 9.99 against 10.26 mV)
and the largest residual was 2.39 against 2.31 mV. On the new drawing ``signoff sim -j 8
signoff/meabit.toml trim`` resolved every access of every sample at ss_cold, tt and ff_hot
(2026-12-21, extracted core and column). A wider footer, which acts only after done, also
resolved all 20 dice of the failing run in copies of their decks, but the drawing of it failed
another die at ss_cold and was not kept.

``make trim-steps``, with its 0.1 mV bisections, and ``make datasheet-plots`` then completed at
ss_cold as well (2026-12-21), and the datasheet's plots are now of the present core.
The window still bounds a latch that is, in principle, metastable at its balance, so the margin
is a matter of degree.
