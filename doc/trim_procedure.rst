Production trim
===============

The sense latch of every die is trimmed once, at wafer or package test, by the
successive-approximation search in ``rtl/trim_sar.sv``. The search makes five trim-mode accesses
of the column, in which no wordline rises and the latch decides on its own offset at zero input.
It leaves the code on its fuse pins, and the tester blows that code into the trim fuses. From then
on the fuses drive the column's ``trim[4:0]`` pins.

Conditions
----------

The trim is made at 27 C and a supply of 1.8 V. The residual offset limits of the specification
(3 mV there, 8 mV at every corner) hold for a code found under these conditions. The clock is
50 MHz or slower, with a high half of at least 10 ns, because each access runs in the high half
and its decision must be latched before clk falls. The inputs ``we``, ``din`` and ``sel`` are held low.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk
     - in
     - The column's clock. The search's registers change on its falling edge, as precharge starts.
   * - rst_n
     - in
     - Asynchronous reset, active low. Clears the search, ``tm``, ``trim``, ``fuse`` and ``valid``.
   * - start
     - in
     - Test pin. A rising edge, seen through two synchronising flip-flops, starts one search. A
       held high level starts no second search.
   * - dout
     - in
     - The column's data output. In trim mode a one asks for a higher code.
   * - tm
     - out
     - To the column's ``tm``. High during the five accesses of the search, low otherwise.
   * - trim[4:0]
     - out
     - To the column's ``trim[4:0]`` during the search. Sign and magnitude: ``trim[4]`` low puts
       the units on sa. After the search it holds the code that was found.
   * - fuse[4:0]
     - out
     - The code that the search found, in the same sign-and-magnitude form, for the fuses.
   * - valid
     - out
     - Rises when ``fuse`` holds a new code. Cleared by reset and by the start of a search.

Sequence
--------

1. Power the die at 1.8 V and 27 C, start clk and hold ``we``, ``din`` and ``sel`` low.
2. Hold ``rst_n`` low across at least one falling edge of clk, then release it.
3. Raise ``start`` and keep it high for at least two falling edges of clk.
4. The search starts at the third falling edge after ``start`` rises. It raises ``tm`` and sets
   the code to +0, and each of the next five accesses is a trim-mode access. The first decides
   the sign (``trim[4]`` becomes the inverse of ``dout``). The next four try the magnitude bits 8,
   4, 2 and 1 in turn, and each bit stays where ``dout`` still points away from zero.
5. ``valid`` rises at the eighth falling edge after ``start`` rises. Allow ten cycles (200 ns at
   50 MHz) from ``start`` before reading ``fuse[4:0]``.
6. Blow ``fuse[4:0]`` into the trim fuses.

In trim mode the column adds half a unit to the node opposite the bank in use. A code of +k then
acts as k - 1/2 units and a code of -k as -(k - 1/2) units, so the search ends on the code whose
shift is nearest the die's offset rather than on the last code short of it. Note that +0 and -0
differ in trim mode by one whole unit. Outside trim mode the half units are off and both mean no
trim.

Check after fusing
------------------

With the fused code on ``trim[4:0]``, make one trim-mode access (``tm`` high, ``sel`` low) and
note ``dout``. Then make one more at the next code in the direction that ``dout`` points: the next
higher code for a one, the next lower for a zero, in the signed order ..., -1, -0, +0, +1, .... The
two accesses must decide opposite ways, which shows that the fused code lies at the die's
crossing. A die whose two accesses agree carries a wrong code. A bench of this check, in which the
synthesised search trims the transistor column at tt on mismatch samples, is the ``trim_loop``
bench of the project's configuration.

Range limit
-----------

The bank spans codes -15 to +15, at least 45 mV of offset each way at every corner (the
specification's trim range row). A search that ends at +15 or -15 has found either the code
nearest the offset or the end of the bank. The check above tells them apart. At +15 a dout of one
(or at -15 a zero) points past the bank, so the die's offset lies beyond the trim range. Its
residual offset is then not bounded by the specification's limits, so the die fails the trim and
must be rejected. A die that ends at +15 with a dout of zero, and whose access at +14 reads one, is in
range.
