Systematic offset from unbalanced coupling in the layout
========================================================

A layout whose latch nodes carried the same total wiring still had a systematic offset. The
tracks of sa and sab were given their levels in an order chosen so that the two totals agreed
within 0.02 fF, but the neighbours differed: sa was coupled to tail_p by 0.39 fF more than sab
and to done by 0.37 fF more, and sab carried 0.49 fF more to vss. tail_p rises as the latch
fires and done closes the footer on a few millivolts, so both kicked sa harder than sab. The
trim range bench on that layout gave an offset of -12.6 mV at trim code 0 at tt, against
-0.08 mV on the schematic.

Every row whose sa and sab tracks cross now stacks them next to each other, with a track of the
same net on the far side of each: a second tail_p track in the firing pair's row, a second vss
and tail_n track in the restoring pair's row. The two header switches share one strip,
symmetric about the axis, in place of two strips on either side of it. No coupling of sa to
another net but vss now differs from its twin's by more than 0.05 fF (vss by 0.10 fF), and the
offset at code 0 is -0.45 mV at tt, one bisection step (0.2 mV) from the -0.26 mV measured
before the firing pair's pads moved below its diffusion. The shields cost 0.9 fF on each node.

Figures: couplings from ``signoff extract`` of a draft configuration of the drawn core; offsets
from ``signoff sim`` of the trim_range bench at tt on a scratch configuration that gives
sense_core its layout, and with ``--schematic``. Other corners were not run for the offset.
