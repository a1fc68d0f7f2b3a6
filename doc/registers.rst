=========================
Hardix slice register map
=========================

1 Interface
===========

The slice logic runs on the 150 MHz word clock and is reached through an
APB3 port with a 12-bit address and 32-bit data. Every access completes in
its first access cycle, so PREADY is always high. An address outside the
map, or one that is not on a word boundary, answers with PSLVERR and reads
zero. Writes to read-only registers and to reserved bits are ignored, and
reserved bits read zero. The interrupt output ``irq`` is high while a
far-end request waits for its acknowledge.

2 Map
=====

The table lists every register, its access and its value after reset.

.. list-table:: Register map
   :header-rows: 1
   :widths: 10 18 10 16 46

   * - Offset
     - Name
     - Access
     - Reset
     - Contents
   * - 0x000
     - ID
     - RO
     - 0x4858_0002
     - Identity of the slice logic
   * - 0x004
     - CONTROL
     - WO
     - 0
     - Start of training or of a margin check
   * - 0x008
     - STATUS
     - RO
     - 0
     - Progress, result and pending request
   * - 0x00C
     - FLAGS
     - RO
     - 0
     - Failure flags of both bytes
   * - 0x010
     - REQUEST
     - RO
     - 0
     - Pattern that the far die must send
   * - 0x014
     - ACK
     - WO
     - 0
     - Acknowledge of the pending request
   * - 0x018
     - ACK_LIMIT
     - RW
     - 3000
     - Words allowed for an acknowledge
   * - 0x01C
     - MARGIN
     - RW
     - 8
     - Offset of the margin check, in strobe codes
   * - 0x020
     - PHASE_LIMIT0
     - RW
     - 0x0200_0080
     - Time-outs of calibration and eye training
   * - 0x024
     - PHASE_LIMIT1
     - RW
     - 0x0040_0400
     - Time-outs of Vref training and re-centring
   * - 0x028
     - PHASE_LIMIT2
     - RW
     - 0x0100_0080
     - Time-outs of word alignment and the margin check
   * - 0x02C
     - CONFIG
     - RW
     - 0x0000_1000
     - Swap, DBI, middle ladder code and transmit pattern
   * - 0x030
     - CYCLES
     - RO
     - 0
     - Word cycles of the last run
   * - 0x034
     - REQUESTS
     - RO
     - 0
     - Far-end requests of the last run
   * - 0x040
     - BYTE0
     - RO
     - 0x0000_1000
     - Trained codes of byte 0
   * - 0x044
     - BYTE1
     - RO
     - 0x0000_1000
     - Trained codes of byte 1
   * - 0x048
     - RANGE0
     - RO
     - 0
     - Samplers of byte 0 left at full trim
   * - 0x04C
     - RANGE1
     - RO
     - 0
     - Samplers of byte 1 left at full trim
   * - 0x080 to 0x0A0
     - TRIM0 to TRIM8
     - RO
     - 0
     - The 36 sampler trim codes, four a register

3 Fields
========

3.1 CONTROL
-----------

CONTROL reads zero. A bit written as 1 starts its sequence on the next
word clock, and the sequencer ignores it while it is busy.

.. list-table:: CONTROL fields
   :header-rows: 1
   :widths: 12 20 68

   * - Bits
     - Field
     - Function
   * - 0
     - start
     - Runs the whole training: offset calibration, eye training, Vref
       training, re-centring and word alignment
   * - 1
     - margin
     - Runs the margin check, only after a training that ended without a
       flag

3.2 STATUS
----------

.. list-table:: STATUS fields
   :header-rows: 1
   :widths: 12 20 68

   * - Bits
     - Field
     - Function
   * - 0
     - busy
     - A training or margin check is running
   * - 1
     - done
     - The last run has ended, until the next start
   * - 2
     - failed
     - The last run ended with a flag set
   * - 3
     - margin_fail
     - The last margin check found a probe that failed, so retraining is
       due
   * - 6:4
     - phase
     - Phase running, or the phase in which a failed run stopped
       (Section 4.2)
   * - 8
     - pending
     - A far-end request waits for its acknowledge

3.3 FLAGS
---------

FLAGS holds byte 0 in bits 6:0 and byte 1 in bits 14:8. A flag ends the run
at once. A flag that belongs to the slice rather than to one byte is set in
both bytes.

.. list-table:: Flags of one byte
   :header-rows: 1
   :widths: 8 22 70

   * - Bit
     - Name
     - Set when
   * - 0
     - out_of_trim_range
     - A sampler of the byte ends offset calibration at full magnitude,
       so its offset lies beyond the trim range (RANGE0, RANGE1)
   * - 1
     - no_eye
     - Eye training finds no whole window, or the re-centred code fails its
       check
   * - 2
     - no_vref_range
     - The widest window lies at either end of the ladder, or no window is
       left at the chosen ladder code
   * - 3
     - strobe_lost
     - The byte delivers no word for 64 word cycles outside its own
       resynchronisation
   * - 4
     - alignment_failed
     - No rotation shows the framing marker on all nine wires, or the two
       bytes do not show it in the same word after the hold
   * - 5
     - far_end_no_ack
     - No acknowledge arrives within ACK_LIMIT, or the static pattern is not
       seen within 512 words of the acknowledge
   * - 6
     - timeout
     - A phase runs past its limit in PHASE_LIMIT0 to PHASE_LIMIT2

3.4 REQUEST and ACK
-------------------

REQUEST bits 1:0 give the pattern that the far die must send, and bit 8 is
set while the request waits. Writing ACK with bit 0 set acknowledges it.
The acknowledge is taken only while a request waits.

.. list-table:: Far-end patterns
   :header-rows: 1
   :widths: 10 16 74

   * - Code
     - Pattern
     - Far-die transmitter
   * - 0
     - data
     - Normal traffic
   * - 1
     - static
     - Every DQ and DBI wire held low, both strobes running
   * - 2
     - PRBS7
     - x^7 + x^6 + 1 on every wire, each from its own seed, bit 0 of a word
       first
   * - 3
     - framing
     - Eight-word frame: the marker 0x0F in the first word and 0x00 in the
       other seven, on every wire

3.5 Limits
----------

ACK_LIMIT bits 15:0 give the word cycles allowed between a request and its
acknowledge. MARGIN bits 6:0 give the offset of the margin check in strobe
codes. Each phase limit is a 12-bit field in units of 16 word cycles, and a
field of zero turns that time-out off. The time of a far-end request is not
counted in any phase limit.

.. list-table:: Phase limits
   :header-rows: 1
   :widths: 20 12 30 38

   * - Register
     - Bits
     - Phase
     - Reset (word cycles)
   * - PHASE_LIMIT0
     - 11:0
     - offset calibration
     - 128 (2048)
   * - PHASE_LIMIT0
     - 27:16
     - eye training
     - 512 (8192)
   * - PHASE_LIMIT1
     - 11:0
     - Vref training
     - 1024 (16384)
   * - PHASE_LIMIT1
     - 27:16
     - re-centring
     - 64 (1024)
   * - PHASE_LIMIT2
     - 11:0
     - word alignment
     - 128 (2048)
   * - PHASE_LIMIT2
     - 27:16
     - margin check
     - 256 (4096)

3.6 CONFIG
----------

.. list-table:: CONFIG fields
   :header-rows: 1
   :widths: 12 20 68

   * - Bits
     - Field
     - Function
   * - 0
     - swap0
     - Exchanges the strobe edges of byte 0's samplers, held by training
   * - 1
     - swap1
     - The same for byte 1
   * - 2
     - dbi
     - Decodes received bytes and encodes transmitted ones with
       transition-limiting inversion
   * - 12:8
     - vref_middle
     - Ladder code of eye training, loaded at the start of training
       (reset 16)
   * - 17:16
     - tx_pattern
     - Pattern of this die's transmitter, coded as in Section 3.4, used when
       this die is the far end

3.7 Results
-----------

CYCLES bits 23:0 count word cycles from the start of the last run to its
end, far-end waits included, and saturate. REQUESTS bits 7:0 count the
far-end requests of the last run. BYTE0 and BYTE1 hold the strobe code in
bits 6:0, the ladder code in bits 12:8 and the word rotation in bits 18:16.
RANGE0 and RANGE1 hold one bit for each sampler of the byte, at bit
2 x lane + half, where lane 8 is DBI and half is 0 for sampler R and 1 for
sampler F.

The trim codes are numbered 18 x byte + 2 x lane + half. Register TRIMk at
0x080 + 4k holds codes 4k to 4k + 3, code 4k + j in bits 8j + 5 to 8j. A
code is sign and magnitude: bits 4:0 are the magnitude and bit 5 set raises
the sampler's threshold, so that its share of ones falls.

4 Training
==========

4.1 Firmware sequence
---------------------

Firmware writes CONTROL.start and then serves the requests. On ``irq`` it
reads REQUEST, sets the far die's transmitter to that pattern through the
far die's own registers, and writes ACK. When STATUS shows done, FLAGS,
BYTE0, BYTE1 and the trim registers hold the result. A training run makes
three requests (static, PRBS7, framing), and a margin check two (PRBS7,
framing). The far die may switch its pattern later than its acknowledge:
calibration waits until all nine wires of a byte have read constant for
16 words, eye training waits until every byte shows a moving wire for
16 words, and word alignment goes round the eight rotations twice. Traffic
moves the wires too, so a far die that is late with PRBS7 for a margin
check makes the first probe fail and reports margin_fail, which errs on
the side of retraining.

4.2 Phases
----------

The phases run in the order of the table, which gives the STATUS.phase
code of each.

.. list-table:: Phases
   :header-rows: 1
   :widths: 8 20 72

   * - Code
     - Phase
     - Work
   * - 1
     - calibration
     - Static check, then successive approximation of all 36 trim codes
       in parallel: sign first, then magnitude bits 4 to 0. Each step waits
       16 words (10 for the divider's middle node and 6 of pipeline) after
       entering calibration or changing a trim, then takes 16 votes of
       each sampler from 4 words.
   * - 2
     - eye training
     - With the ladder at vref_middle, each byte probes strobe codes 0, 2,
       4 and so on to 126, then 127, until a passing run ends in a fail. A
       run that began at code 0, or that reaches 127, is cut and skipped.
       Both edges of the first whole window are then found to one code.
   * - 3
     - Vref training
     - A fine edge search at ladder codes 4 apart, walking out from the
       middle on both sides until the window is at least 2 codes narrower
       than the widest, then at every code within 2 of the centre of the
       widest ones. The centre of the widest codes is taken. Each search
       starts from the edges found at the code before, with the edge
       nearer the strobe code first.
   * - 4
     - re-centring
     - The strobe is walked to the centre of the window at the chosen
       ladder code and checked there.
   * - 5
     - word alignment
     - Each byte is rotated until its nine wires show the marker in the
       same word once a frame with idle words between, and the earlier
       byte's FIFO read is then held back so that both bytes show it in
       the same word.
   * - 6
     - margin check
     - The trained code plus and minus MARGIN is probed, the strobe is
       walked back, and word alignment is repeated.

4.3 Probing a strobe code
-------------------------

The strobe code moves one unit a word cycle. Once it reaches a code to be
measured, the byte's toggle, gearbox and FIFO are held in reset for 2 word
cycles, the PRBS7 checkers are blanked for 8 words, and 32 words are
counted. The code passes only when every one of the byte's nine wires has
delivered its 32 words without a bit error and with between 64 and 192 ones
of its 256 bits.

4.4 Calibration votes
---------------------

In calibration the word is taken at rotation zero. The 1:4 tree puts
sampler F's bit first in each pair, so the even bits of each wire's word are
sampler F's votes and the odd bits sampler R's. A sampler
whose magnitude ends at 31 has an offset beyond the trim range at the end
given by its sign bit, and sets out_of_trim_range.

5 Ports
=======

The table lists the ports of ``hardix_slice``. Packed arrays are indexed
as written, for example ``rx_q[byte][lane][bit]`` with lane 8 the DBI wire
and bit 0 the earliest.

.. list-table:: Ports of hardix_slice
   :header-rows: 1
   :widths: 24 8 16 52

   * - Port
     - Dir
     - Width
     - Function
   * - clk
     - in
     - 1
     - 150 MHz word clock
   * - rst_n
     - in
     - 1
     - Asynchronous reset, active low
   * - paddr, psel, penable, pwrite, pwdata
     - in
     - 12, 1, 1, 1, 32
     - APB3 request
   * - prdata, pready, pslverr
     - out
     - 32, 1, 1
     - APB3 response
   * - irq
     - out
     - 1
     - Far-end request waiting
   * - rx_clk300
     - in
     - 2
     - Each byte's 300 MHz clock from its toggle, stopped while the byte is
       in reset
   * - rx_q
     - in
     - 2 x 9 x 4
     - 1:4 tree outputs, bits 0 and 2 from sampler F and 1 and 3 from
       sampler R
   * - rx_byte_reset
     - out
     - 2
     - Reset of each byte's toggle, gearbox and FIFO, from a flip-flop on
       clk
   * - strobe_code
     - out
     - 2 x 7
     - Delay-line code of each byte, moving one unit a word cycle
   * - swap
     - out
     - 2
     - Swap cell of each byte, from CONFIG
   * - vref_code
     - out
     - 2 x 5
     - Ladder code of each byte
   * - trim
     - out
     - 2 x 9 x 2 x 6
     - Trim code of each sampler, half 0 for R and 1 for F
   * - cal_enable
     - out
     - 2
     - Moves each byte's pad-side divider legs to the reference
   * - rx_data, rx_data_valid
     - out
     - 16 x 8, 1
     - Received word of each DQ after DBI decoding, beat 0 in bit 0, valid
       when both bytes deliver
   * - tx_clk300, tx_rst
     - in
     - 1, 1
     - TX toggle's clock and its reset
   * - tx_data, tx_ready
     - in, out
     - 16 x 8, 1
     - Word to send on each DQ, taken on a tx_clk300 edge while tx_ready
       is high
   * - tx_d
     - out
     - 2 x 9 x 4
     - Serializer inputs d0 to d3 of every wire, d0 first
