Column model high by up to a fifth
==================================

The first cut of the column model took deltaV = (Vs1 - Vbl)/(1 + Cbl/Cs) with the line's
capacitance as the capacitance bench measures it (one line driven, the other held), developed
through the transfer gate until iso falls, and blb fixed at the precharge level. Against the
column's own read it was 17.4% high at ss_cold and 20.7% high at ff_hot, past the
specification's 15%.

The tt waveforms of the column read showed blb rising about 54 mV during the read, against 39 mV
in the model. Two effects were missing. The wordline's rise puts the channel charge of the
transfer gate onto the cell and the line, and dwl does the same through the dummy's gate on
blb, so both lines move up by some tens of millivolts and only their difference is the signal.
And the two lines are coupled through the sense core while iso is high (the floating tail of the
firing pair and the cross-coupled gates), so a line driven against the other, as a read drives
them, sees 3 to 4 fF more than a line alone.

Both terms are now measured in block runs at each corner: the charge of each gate as its
wordline rises through a kit buffer with its terminals held, and the line's capacitance with bl
driven against blb. With them the model lies 1.2% (fs_cold) to 8.3% (ss_cold) above the
transistors (``make model-plots``, 2026-12-21, extracted sense core, other blocks schematic). It
still reads high at every corner, by 1.4 to 8.5 mV, which was not traced further.

The planted fault that the model's own row catches was first meant to be a transfer gate drawn
at the minimum length. At ff_hot the 0.42/0.15 um gate leaks only 7.8 pA and its larger drive
raises the signal after 10 us to 171 mV, so that slip cannot fail the row. The planted fault is
now a transfer gate whose body is tied to the storage node, which forward-biases its drain
junction while the line sits at 0 V.
