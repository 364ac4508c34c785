Firing pair without headroom at 1.62 V
======================================

With a standard or body-raised pfet_01v8 pair, the latch's PMOS pair had no room between its
VDD/3 drains and the bias-limited header at 1.62 V and 0 C, and the trim range at ss_cold fell
to 33 mV against 45 mV.

The pair is now pfet_01v8_lvt in a well of its own tied to its common source (tail_p). The
range at ss_cold became 57.4 mV in the first cut, and is 47.4 mV now that latch node
capacitors set a finer step. The drawn core must give the pair that separate well.

Figures are from the schematic: the failing one from the sense core's development decks, the
others from trim_range in the first cut's ``signoff run`` and in the one recorded in the
README.
