Self-test controller
====================

``march_bist`` runs March C- over the 16 words of the macro with solid backgrounds, one operation a cycle and 160 operations in all. It drives the macro's WE, A and D from registers on the rising edge of the macro's own clock, so each operation is executed by the macro at the next rising edge. Q of a read is valid from the access time of that edge until the next read, so the controller compares it at the edge after that against the expected word, which it carries in a two-stage register. The test ends with ``done`` two cycles after the last operation is issued.

.. list-table::
   :header-rows: 1

   * - Element
     - Order
     - Operations
   * - 0
     - up
     - w0
   * - 1
     - up
     - r0, w1
   * - 2
     - up
     - r1, w0
   * - 3
     - down
     - r0, w1
   * - 4
     - down
     - r1, w0
   * - 5
     - up
     - r0

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - the macro's clock
   * - rst_n
     - in
     - asynchronous reset, active low, released through two flops. A reset in the middle of a test returns the controller to idle with every output low.
   * - start
     - in
     - starts a test when high at a rising edge. A start while ``busy`` is high is ignored.
   * - busy
     - out
     - high from the edge that takes ``start`` until the last compare
   * - done
     - out
     - high from the last compare until the next start
   * - fail
     - out
     - high when a read differed from its expected word, held until the next start
   * - fail_address[3:0]
     - out
     - address of the first read that differed, held with ``fail``
   * - mem_we, mem_a[3:0], mem_d[15:0]
     - out
     - to WE, A and D of the macro, low while the controller is idle
   * - mem_q[15:0]
     - in
     - from Q of the macro

Timing
------

The flow script ``flow/run.tcl`` takes the controller through the kit's OpenROAD flow on ``sky130_fd_sc_hd`` with the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) Liberty corners, a 10 ns clock and a 5% derate. The specification's 4.0 ns read access is the input delay of ``mem_q``, and ``mem_we``, ``mem_a`` and ``mem_d`` must arrive 1.0 ns before the next rising edge and stay 0.3 ns after it, which covers the macro's 0.5 ns setup and 0.3 ns hold at its pins. The run of the ``bist_flow`` bench in the sign-off of 2026-12-25 (``signoff sim signoff/sram.toml bist_flow``, commit 90969d3's sources) gave the figures below, and the CI run of 2026-12-25 on commit f5fd713 gave the same cell count, slacks and violations and the same 55% of the core in use. The CI run of 2026-12-25 on commit 715f524 gave the same slacks and violations; its cell count and core use were not read.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells after synthesis
     - 186, of which 40 flops
   * - Instances after routing
     - 296 (229 logic cells and 67 taps), without fillers
   * - Core area
     - 4,723 um2, 55% used
   * - Setup slack at the slow corner
     - 2.595 ns
   * - Hold slack at the fast corner
     - 0.125 ns
   * - Routing violations
     - 0

Verification
------------

The testbench ``tb/march_bist_tb.sv`` runs the controller around the model of the macro, which reads the typical parameters kept in ``tests/cases/model_tt.params``. Memory faults are planted by a process of the testbench that rewrites bits of the model's array right after each of its writes, because Icarus can't force a word of an array and a forced value can't model a transition or a coupling. Each case must end with ``done`` and with the verdict below, and the bench prints the number of cases with the wrong verdict as ``bist.failures``.

.. list-table::
   :header-rows: 1

   * - Case
     - Fault
     - Verdict
   * - clean memory
     - none
     - pass
   * - stuck-at 0
     - word 9, bit 3
     - fail at 9
   * - stuck-at 1
     - word 2, bit 12
     - fail at 2
   * - transition
     - word 13, bit 7 can't rise
     - fail at 13
   * - inversion coupling, aggressor above
     - a rise of word 10 bit 15 inverts word 5 bit 15
     - fail at 5
   * - inversion coupling, aggressor below
     - a rise of word 3 bit 8 inverts word 12 bit 8
     - fail at 12
   * - idempotent coupling, aggressor above
     - a rise of word 8 bit 9 clears word 1 bit 9
     - fail at 1
   * - idempotent coupling, aggressor below
     - a rise of word 4 bit 6 clears word 11 bit 6
     - fail at 11
   * - two addresses, one word
     - addresses 6 and 14 reach one word
     - fail at 14

Only a down element finds the idempotent coupling fault whose aggressor lies below its victim, because word 4 rises after word 11 holds a one only in element 3. The logic fault ``down_elements_upwards`` runs elements 3 and 4 upwards, and that case then passes, so ``bist_bench`` catches it. The reset test ``tb/march_bist_reset_tb.sv`` drives unknown values on every input until reset, runs a test, and counts unknown output bits at every clock edge after reset (``bist_reset.unknown_outputs``).
