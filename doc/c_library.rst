==============================
Hardix C training library
==============================

1 Design
========

The library in ``c/hardix.h`` and ``c/hardix.c`` trains one slice and
its far die from firmware. It is plain C99 with no allocation, no
wall-clock time and no platform call other than the two functions that
the platform supplies for each die: a register access and, for the
slice being trained, its reset. The sequencer in the slice does the
training. The library starts it, follows its phases in STATUS, answers
each far-end request by setting the far die's transmitter pattern in the
far die's own CONFIG and writing ACK, and reads the result when the run
is done. Every wait is a count of STATUS reads.

One ``struct hardix_link`` holds both ports, the settings, whether the
slice is held in reset, whether its last training ended without a flag,
and the supply and temperature at that training.

2 Platform interface
====================

The platform fills one ``struct hardix_port`` for the slice and one for
the far die. Its members are listed in the table.

.. list-table:: Port members
   :header-rows: 1
   :widths: 18 82

   * - Member
     - Function
   * - ``access``
     - ``int access(void *context, uint32_t address, uint32_t *value,
       int write)``. A read fills ``*value`` and a write takes it. It
       returns 0 when the access completed and anything else when it
       failed, for example on PSLVERR or a bus time-out.
   * - ``reset``
     - ``int reset(void *context, int asserted)``. Drives the slice's
       ``rst_n`` low when ``asserted`` is 1 and releases it when 0,
       holding it long enough for the slice to see it. It returns 0 on
       success. It is not used for the far die and may be 0 there.
   * - ``context``
     - Handle passed unchanged to both functions.

The far die is reached only through its CONFIG register, whose
tx_pattern field is changed by a read-modify-write so that the far
die's own swap, DBI and ladder settings are kept.

3 Calls
=======

The calls are listed in the table. Each returns a code of Section 4,
and every call that runs the sequencer also fills a
``struct hardix_result``.

.. list-table:: Calls
   :header-rows: 1
   :widths: 30 70

   * - Call
     - Function
   * - ``hardix_defaults``
     - Fills the settings with the slice's reset values and the
       library's own limits (Section 5).
   * - ``hardix_open``
     - Takes both ports and the settings (or the defaults when 0),
       checks them and puts the slice in reset.
   * - ``hardix_train``
     - Releases reset if it is held, checks the ID register, writes the
       settings, runs the whole training and records the supply (mV)
       and temperature (°C) given for it.
   * - ``hardix_margin_check``
     - Runs the margin check after a training that ended without a flag.
   * - ``hardix_retrain_due``
     - Returns 1 when the supply or temperature has moved past its
       retraining step since the last training, or when the slice is not
       trained.
   * - ``hardix_retrain``
     - Trains again when a step is due. Otherwise it runs the margin
       check and trains again only when a probe failed.
       ``result.retrained`` tells which.
   * - ``hardix_hold_reset``
     - Puts the slice in reset and marks it untrained.
   * - ``hardix_status_name``
     - Name of a return code.

The result holds the codes of both bytes (strobe, ladder, rotation,
swap, the 36 trim codes and the range masks), the flags of both bytes,
CYCLES and REQUESTS, the phase in which a failed run stopped, the
margin_fail bit, the number of STATUS reads, the requests served and a
bit for every phase code seen while the run was busy.

4 Return codes
==============

A run that ends with a flag returns the code of the lowest flag bit set,
and the result holds every flag of both bytes. The codes are listed in
the table.

.. list-table:: Return codes
   :header-rows: 1
   :widths: 6 28 66

   * - Code
     - Name
     - Meaning
   * - 0
     - ``HARDIX_OK``
     - The run ended without a flag
   * - 1
     - ``HARDIX_OUT_OF_TRIM_RANGE``
     - Flag out_of_trim_range (RANGE0 and RANGE1 name the samplers)
   * - 2
     - ``HARDIX_NO_EYE``
     - Flag no_eye
   * - 3
     - ``HARDIX_NO_VREF_RANGE``
     - Flag no_vref_range
   * - 4
     - ``HARDIX_STROBE_LOST``
     - Flag strobe_lost
   * - 5
     - ``HARDIX_ALIGNMENT_FAILED``
     - Flag alignment_failed
   * - 6
     - ``HARDIX_FAR_END_NO_ACK``
     - Flag far_end_no_ack: the acknowledge came after ACK_LIMIT, or the
       far die never sent the static pattern
   * - 7
     - ``HARDIX_TIMEOUT``
     - Flag timeout
   * - 8
     - ``HARDIX_MARGIN_FAIL``
     - The margin check found a probe that failed, so retraining is due.
       The slice stays trained and aligned.
   * - 9
     - ``HARDIX_ACCESS_FAILED``
     - A register access or the reset function failed. The slice is held
       in reset.
   * - 10
     - ``HARDIX_POLL_LIMIT``
     - The run did not end within the allowed STATUS reads. The slice is
       held in reset.
   * - 11
     - ``HARDIX_NOT_STARTED``
     - The sequencer did not turn busy within 8 STATUS reads of the
       start. The slice is held in reset.
   * - 12
     - ``HARDIX_WRONG_IDENTITY``
     - The ID register does not read 0x4858_0002. The slice is held in
       reset.
   * - 13
     - ``HARDIX_NOT_TRAINED``
     - Margin check asked for without a training that ended without a
       flag. Nothing is accessed.
   * - 14
     - ``HARDIX_BAD_ARGUMENT``
     - A missing port or function, or a setting out of its field's range

A run that ends with a flag leaves the slice out of reset, because the
sequencer has already halted and the registers name the failure. Every
code from 9 to 12 leaves it in reset, so that no half-trained code stays
on the slice's outputs. The next ``hardix_train`` releases the reset and
writes the settings again.

5 Settings
==========

The settings and their defaults are listed in the table. The register
fields take the slice's reset values.

.. list-table:: Settings
   :header-rows: 1
   :widths: 26 16 58

   * - Setting
     - Default
     - Use
   * - ``ack_limit``
     - 3000
     - ACK_LIMIT, word cycles
   * - ``margin_codes``
     - 8
     - MARGIN, strobe codes
   * - ``phase_limit[0..5]``
     - 128, 512, 1024, 64, 128, 256
     - PHASE_LIMIT0 to PHASE_LIMIT2, units of 16 word cycles, in the
       order of the phase codes
   * - ``vref_middle``
     - 16
     - CONFIG.vref_middle
   * - ``swap``, ``dbi``
     - 0
     - CONFIG.swap0 and swap1 (bits 0 and 1), CONFIG.dbi
   * - ``poll_limit``
     - 100000
     - STATUS reads allowed in one run
   * - ``retrain_supply_mv``
     - 0
     - Supply step after which retraining is due
   * - ``retrain_temperature_c``
     - 10
     - Temperature step after which retraining is due

A STATUS read takes at least two word cycles on APB, and the default
phase limits with three acknowledge limits add to under 40000 word
cycles, so the default poll limit outlasts every time-out of the
sequencer. With a phase limit turned off it is the only bound.

The retraining steps are the smallest over the four corners of the
model bench runs that wrote the committed lane tables (Hardix model,
Section 6). At slow_cold the model leaves no whole 5 mV supply step, so
any supply change makes retraining due and the margin check carries the
rest. A step equal to the limit is within it.

6 Sequence
==========

A training run goes as follows.

1. Reset is released, ID is checked and ACK_LIMIT, MARGIN, the three
   phase limits and CONFIG are written, when the slice was in reset.
2. CONTROL.start is written.
3. STATUS is read until it shows done and not busy, after it has shown
   busy once. Until busy is seen, done may still belong to the previous
   run.
4. While STATUS.pending is set, REQUEST is read, the far die's
   CONFIG.tx_pattern is set to the requested pattern and ACK is written
   with bit 0 set.
5. FLAGS, CONFIG, BYTE0, BYTE1, RANGE0, RANGE1, TRIM0 to TRIM8, CYCLES
   and REQUESTS are read, and the far die is set back to data.

A margin check runs steps 2 to 5 with CONTROL.margin. A training makes
three far-end requests (static, PRBS7, framing) and a margin check two
(PRBS7, framing).

7 Test
======

The test (``make c-test``, which builds ``build/logic/c_test`` from
``rtl/bench/c_test.cpp``) links the library, compiled by gcc with
``-std=c99 -Wall -Wextra -Werror -pedantic``, to the Verilated slice and
the bench's lane and far end (``rtl/bench/slice_run.cpp`` and
``lane_table.cpp``). The slice's access function is the bench's APB
access, and its reset function drives ``rst_n``. The far die is a second
Verilated slice, clocked only while it is accessed, whose CONFIG.tx_pattern
sets the pattern of the bench's far end. The sign-off configuration runs
it as the c_library bench.

Every lane table in ``tests/cases/tables`` is trained twice, once as it
stands and once with its vote noise set to zero, and each run is compared
with the sequencer alone on the same table under the bench's own
firmware. The flags, phase, strobe, ladder, swap and rotation codes, range
masks and request count must be equal. The lane draws its vote noise
from a random stream that every simulated tick uses, so the library,
whose access timing differs from the bench's firmware, meets other noise
in calibration. Without noise every trim code must be equal. With the
table's noise a trim code may lie one step from the sequencer's own.

The failing cases take the bench's own ways of making each failure: an
offset 30 mV beyond the trim range on two samplers, no window at any
code, a stuck lane, a strobe stopped at word 900, the far end sending
PRBS7 in place of the static or the framing pattern. Four more are made
here: windows that widen towards the top of the ladder (no_vref_range),
a far die that takes its CONFIG write but never changes its pattern, an
ACK_LIMIT of 2 word cycles, and an eye-training limit of one unit. Each
must return its own code and the same flags and phase as the sequencer
alone with the same setup.

A failed access is planted at twelve access counts of a clean run
(identity, settings, start, the first far-die accesses, a third and a
half of the way, the results and the last access), and each must return
``HARDIX_ACCESS_FAILED`` with ``rst_n`` low, every trim and strobe code
at zero, and no further access. A training on the same handle must then
succeed. The poll limit, a wrong identity, a slice reset behind the
library, bad arguments, the margin check before and after a drift of
three codes, and the retraining decisions on both sides of each step
complete the cases.

The results of ``make c-test`` on commit 2b4ca94, with the Verilated
model already built, are listed in the table. The c_library bench run by
``signoff sim`` on the same commit gave the same figures.

.. list-table:: Results of make c-test
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - cases
     - 41
   * - failures
     - 0
   * - CPU time
     - 11.7 s user and 13.9 s wall on the 8-core machine with other runs sharing it, build excluded
