Macro sign-off by hand
======================

``make macro-signoff`` runs ``signoff run signoff/kodyn_macro.toml``, which
lists kodyn_mux8x16 with its Liberty files and its Verilog model in place of the
bench that stands in for it in CI. signoff then simulates the macro's models
bit by bit on the extracted macro. This note records the one run made so far.

Run
---

The run was made on commit a8b4867, from a clean worktree with the leaf cells
and the macro built, pinned to four CPUs by ``taskset -c 4-7``. It took 89
minutes and ended with SIGNOFF FAIL, because its arcs check could not finish.

Results for the macro
---------------------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - liberty
     - passed at typ and slow: pins, area, tables, senses, complete, and the
       Verilog's specify values
   * - logic
     - passed at typ and slow: for each of Y[0] to Y[15], the Liberty function
       and the Verilog model agree with the extracted macro over 286 steps of a
       sample of the legal input vectors
   * - arcs
     - not judged: at typ and at slow the first arcs deck was still running when
       signoff's 30 minute time-out ended it, so no delay, slew, constraint or
       energy of the macro was compared
   * - other checks
     - as in CI: every item of the macro passed, and every failing item of the
       run has a pending row

signoff notes that the macro's output energies are not simulated, since no
allowed input sequence shows them, as for the bit cell.

Still open
----------

The macro's arcs have not been compared with ngspice by signoff. Each arcs deck
of the macro holds about 10,000 lines, and the run's four decks a corner did
not finish in 30 minutes each. ``signoff/kodyn_macro.toml`` now sets patience
to 3, which triples every time-out, for the next run. In CI the macro's end
bits are held to its tables at two loads a corner by ``tests/test_macro_crosscheck.py``.
