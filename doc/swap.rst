.. ----------------------------------------------------------------------------
.. swap.rst  Loop closed on fixtures, then block by block
.. ----------------------------------------------------------------------------

==========
Swap study
==========

1. Method
=========

The loop is first closed on the behavioural fixtures of benches/fixtures/behavioural, with the
filter always in the PDK's passives. Each later step puts one more block in transistors, and the
pump and DAC fixtures are swapped together because the DAC fixture hands its current to the pump
as a voltage on PUP. Every step runs at tt with the DAC at code 8. REF is placed 300 ps ahead of
the FB edge found in a free-running pass, and the loop then runs for 400 ns. A step corrects when
the mean error of the last four REF cycles is under half the start error and the error has moved
toward zero over the first eight cycles.

2. Results
==========

The errors (FB edge less REF edge, at VDD/2) of the run
``python3 benches/swap.py --jobs 3 --run-ns 400`` are listed in the following
table. Step 12 is the whole transistor loop.

.. list-table::
   :header-rows: 1
   :widths: 8 22 18 18 20

   * - Step
     - Block added
     - Start error (ps)
     - Final error (ps)
     - Result
   * - 0
     - behavioural
     - 239.3
     - -28.7
     - corrects
   * - 1
     - bias
     - 239.3
     - -28.7
     - corrects
   * - 2
     - pfd
     - 230.5
     - -7.7
     - corrects
   * - 3
     - cp+dac
     - 230.5
     - -32.6
     - corrects
   * - 4
     - refdiv
     - 227.6
     - -29.2
     - corrects
   * - 5
     - sarb
     - 227.6
     - -27.4
     - corrects
   * - 6
     - lockwin
     - 227.6
     - -26.8
     - corrects
   * - 7
     - wcomp
     - 227.6
     - -27.0
     - corrects
   * - 8
     - tspc_div4
     - 229.2
     - -59.1
     - corrects
   * - 9
     - cml2cmos
     - 229.2
     - -58.8
     - corrects
   * - 10
     - cml_div2
     - 229.2
     - -59.2
     - corrects
   * - 11
     - outbuf
     - 229.2
     - -59.2
     - corrects
   * - 12
     - vco+coil
     - 229.2
     - -20.1
     - corrects

Every step corrects. With the transistor divide-by-4 (step 8 on) the error overshoots to about
-72 ps, against -18 to -42 ps in steps 0 to 7, so the final error at 400 ns is larger while the
loop is still settling.

The run above predates refin. Since commit 95397a6 the swap takes refin into transistors
together with the PFD in step 2, and its behavioural fixture (a 60 ps buffer) stands in before
that. The whole study has not been run again with refin. Steps 0 and 2 alone, run through
swap.swap_run on commit 2d6f9ff with the fixture's input bridge at 1 ps, corrected from 302.4
to -35.4 ps and from 301.4 to -2.2 ps.
