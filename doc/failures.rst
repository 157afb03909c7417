======================
damsac design failures
======================

1. Failures met while building
==============================

Each failure below was seen in a simulation of the schematic. The table gives what was seen, its cause and the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 32 32 32

   * - #
     - Seen
     - Cause
     - Fix
   * - 1
     - The first full conversion at tt_1v80_27c of +10 mV gave code 496 against 517.9, and the residue before the first decision was -10 mV.
     - The integrator inverts. With vinp's Cvar array on sump, whose Cint closes the loop from outn, the output was -G vin while the reference steps and decisions kept their sense.
     - vinp's Cvar array now feeds sumn and vinn's feeds sump, so the residue before the first decision is +G vin.
   * - 2
     - Every code bit measure failed with "out of interval" although the conversion ran.
     - The bits were read at the last time point of the transient, which ngspice's find-at does not reach.
     - Each conversion bench runs 0.2 us past the time at which it reads the code.
