dt_trim
=======

dt_trim is the trim search of dawn-trim. It picks the 4-bit VGA code that brings the
end-of-symbol integrator output closest to 0.4 V, with four symbols of successive
approximation (SAR) against 0.4 V and one window symbol against 0.3 and 0.5 V. It runs on
the 5 MHz chip clock, reads the two comparator latches once a frame and holds its code as a
pin until the next search or reset. Every output is a flip-flop, and the reset is
asynchronous.

Ports
-----

============  =========  ===================================================================
Port          Direction  Description
============  =========  ===================================================================
clk           input      chip clock, 5 MHz; rising edges are the chip boundaries
rst_n         input      asynchronous reset, active low
trim_start    input      a rising level, sampled while sym_end is low, asks for a search
sym_end       input      high for exactly chip 128 of every frame
cmp_a         input      latch of comparator a, the upper threshold
cmp_b         input      latch of comparator b, the lower threshold
code[3:0]     output     VGA gain code, 8 after reset
trim_done     output     high once the window symbol has been taken
trim_ok       output     high when the window symbol found the code inside the window
============  =========  ===================================================================

Frame timing
------------

A frame is 130 chips of 200 ns. Chips 0 to 127 integrate, chip 128 holds the integrator
while both comparators decide (clk_cmp high from 20 to 120 ns), and chip 129 resets the
integrator. sym_end is high for exactly chip 128.

- dt_trim samples cmp_a and cmp_b on the rising clk edge that ends a high sym_end, which is
  the edge at the end of chip 128. The SR latches have held their result for about 80 ns by
  then, and clk_cmp has already fallen, so the sample never meets a precharge.
- The code therefore changes only at the start of chip 129, while the integrator is in
  reset. This holds for the start of a search as for every symbol.
- Comparator inputs on every other edge are ignored.

Starting a search
-----------------

trim_start is sampled on clk while sym_end is low, and must be high on at least one such
edge. The first edge that finds it high after an edge that found it low asks for a search,
and the request is held until the edge that ends the next chip 128. On that edge the code
is set to 8 and trim_done and trim_ok are cleared, so the search begins at the start of
chip 129 and its first SAR symbol is the next frame, integrated at code 8 throughout. The
comparators of the frame that ends there are ignored. Holding trim_start high does not
start a second search.

================================  ==========================================================
trim_start sampled high in        the search begins at the start of chip 129 of
================================  ==========================================================
chips 0 to 127                    the same frame
chip 129                          the next frame, so that frame ends at the old code
chip 128 alone                    not sampled, no search
================================  ==========================================================

A start during a search abandons it on the same edge: the symbol whose frame ends there is
not taken, and the next frame is SAR symbol 1 again. After reset no search runs until
trim_start. A bench that starts a search in its power-up gives sym_end in the last chip but
one, standing in for chip 128, so that the first frame is SAR symbol 1.

Symbols
-------

The bench sets the comparator references for each phase. cmp_a always belongs to the upper
threshold.

===================  ===========  ======  ================  ================
Phase                refa (diff)  refb    cmp_a high means  cmp_b high means
===================  ===========  ======  ================  ================
SAR symbols 1 to 4   0.4 V        0.4 V   out > 0.4 V       not used
window symbol 5      0.5 V        0.3 V   out > 0.5 V       out > 0.3 V
normal operation     +0.2 V       -0.2 V  out > +0.2 V      out > -0.2 V
===================  ===========  ======  ================  ================

SAR
~~~

Symbol i (1 to 4) tests bit 4-i at the trial code, which is 8 for symbol 1. A high cmp_a
(out above 0.4 V) clears the bit under test, and a low cmp_a keeps it. The next lower bit is
then set for the next trial. After symbol 4 the code c is the largest code with
out(c) <= 0.4 V, or 0 when even code 0 is above 0.4 V.

Window
~~~~~~

The window symbol is taken at the SAR result c.

=====  =====  =======================================================
cmp_a  cmp_b  Result
=====  =====  =======================================================
0      1      c is kept (0.3 V < out < 0.5 V)
1      1      c - 1, or c is kept and trim_ok cleared when c is 0
0      0      c + 1, or c is kept and trim_ok cleared when c is 15
1      0      c is kept and trim_ok cleared (not possible for sound comparators)
=====  =====  =======================================================

On the edge that ends symbol 5, trim_done goes high and trim_ok goes high unless the window
cleared it. The code then holds and the comparators are ignored until trim_start or reset.

Co-simulation wrapper
---------------------

dt_trim_cosim places dt_trim in ngspice's d_cosim under Icarus with one input and one output
vector. The Icarus shim maps the first node of each d_cosim vector to the most significant
bit, so the nodes are listed in the order below.

======  ==================================================
Vector  Bits, most significant first
======  ==================================================
din     {clk, rst_n, trim_start, sym_end, cmp_a, cmp_b}
dout    {code[3], code[2], code[1], code[0], trim_done, trim_ok}
======  ==================================================

The wrapper reads an unknown clk as low. An adc_bridge with a band between in_low and
in_high takes the clock through X, and Icarus counts both 0 to X and X to 1 as rising
edges, so every edge would otherwise clock the search twice. Our decks still use one
threshold at vdd/2, so that no input passes through X.

Verification
------------

``tb/dt_trim_tb.sv`` models the channel as a monotonic table out(c) and answers cmp_a and
cmp_b from it at 70 ns into chip 128, with the references of the bench's own schedule. It
checks the code after each symbol against known answers, checks that the code moves only at
the start of chip 129 or in reset, and counts every unknown output after reset as a failure.
A start comes in chip 40 unless the case names another chip. The cases are listed below with
the codes after symbols 1 to 5.

=====================================  ==================  =========
Case                                   Codes               trim_ok
=====================================  ==================  =========
reset, and one idle frame              8                   0
settles without a window move          4 6 7 7 7           1
window move up                         4 6 5 5 6           1
window move down                       4 6 7 7 6           1
too much gain at code 0                4 2 1 0 0           0
too little gain at code 15             12 14 15 15 15      0
comparator b stuck low                 4 6 7 7 7           0
trim_start held for 300 chips          4 6 7 7 7           1
restart after a finished search        4 6 5 5 6           1
start in chip 127 after a search       4 6 7 7 7           1
start in chip 120 after a search       4 6 5 5 6           1
start in chip 129 after a search       4 6 7 7 7           1
restart during a search                4 2, abandoned      0
restarted search                       4 6 7 7 7           1
asynchronous reset during a search     8                   0
=====================================  ==================  =========

A window move down needs the output to grow between the SAR and the window symbol, because
a monotonic table read by sound comparators ends the SAR at or below 0.4 V. The bench adds
0.15 V to the output of the window symbol for that case.

``benches/trim_cosim.sp`` runs the wrapper in d_cosim over the frame in which trim_start comes
and six frames of a fixed comparator pattern. Through the SAR symbols cmp_b is the complement of cmp_a, so a swap of the two
inputs shows in the codes. The deck stops with an error when a measure finds nothing or when
the code after reset is not 8, which is what a model that did not load gives.

Running
-------

The logic is synthesised with Yosys to check that it holds no latch. read_slang turns an
incomplete always_comb into a logic loop rather than a latch, so the check pass must stop
on warnings as well::

    yosys -q -p 'read_slang rtl/dt_trim.sv; synth -top dt_trim; check -assert; select -assert-none t:$_DLATCH*'

The testbench runs in Icarus and exits non-zero on any failure::

    iverilog -g2012 -Wall -s dt_trim_tb -o build/tb/dt_trim_tb.vvp rtl/dt_trim.sv tb/dt_trim_tb.sv
    vvp -n build/tb/dt_trim_tb.vvp

The co-simulation model is compiled into ``build/cosim/``::

    iverilog -g2012 -Wall -s dt_trim_cosim -o build/cosim/dt_trim_cosim.vvp rtl/dt_trim_cosim.sv rtl/dt_trim.sv

The deck names the model as ``$ROOT/build/cosim/dt_trim_cosim.vvp``. To run it by hand,
``$ROOT`` is replaced in a copy::

    mkdir -p build/dev
    sed "s|\$ROOT|$PWD|g" benches/trim_cosim.sp > build/dev/trim_cosim.sp
    cd build/dev && ngspice -b trim_cosim.sp

ngspice lowers the case of the sim_args path, so a copy run by hand needs a project path in
lower case.
