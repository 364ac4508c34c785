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
symmetric about the axis, in place of two strips on either side of it. The shields cost about
0.6 fF on each node, and they are needed: without those of the restoring pair the offset at
code 0 is -2.59 mV at tt.

On the drawing that followed, whose firing pair well is tapped at the ends of its row, no
coupling of sa to another net differed from its twin's on sab by more than 0.04 fF. The largest differences
were to trim bit 2 (0.12 fF on sa against 0.16 fF on sab) and to the bitline (0.21 fF against
0.18 fF). The offset at code 0 was -0.26 mV at
tt, against -1.03 mV with the well tapped by a row above the pair's gate tracks and -0.08 mV on
the schematic, and the trim range of the same run is 46.85 mV.

Figures: couplings from ``signoff extract signoff/sense_core.toml sense_core`` (extracted
layout); offsets and range from ``signoff sim signoff/sense_core.toml core_range --corner tt``
on the extracted layout, except the schematic figure, which the trim_range bench gave earlier
with ``--schematic`` and which was not run again. Other corners were not run for the offset.

Shared track regions
--------------------

In the compact floorplan (see the note on the latch node wiring) one track region serves the
columns of a latch row and the gate pads of the row below it. A column's li runs down past
every track above its own and a pad's li runs up past every track below its own, so the node
whose track is higher gets the shorter columns and the longer pads. With sa above sab in every
region, sa's li passed under sab's track more often than the reverse, sa carried 0.05 fF more
wiring than sab (most of it to vss), and core_offset was 0.72 mV at tt and 0.92 mV at ff_hot.
sab's track now lies above sa's in the region between the restoring quad's rows, and the
crossings balance. The nodes carry 11.33 fF each, no coupling of sa differs from its twin's by
more than 0.03 fF, and core_offset is 0.08 mV at ff_hot and 0.12 mV at the other four corners.

Figures: couplings from ``signoff extract signoff/sense_core.toml sense_core``; the offsets of
the first compact drawing from ``signoff sim signoff/sense_core.toml core_range`` at tt and
ff_hot, and those of the present drawing from ``signoff run signoff/sense_core.toml``, all on
the extracted layout, 2026-12-21.
