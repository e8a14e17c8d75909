Registers
=========

The register port of ``desmo_host`` has an 8-bit address and 16-bit data. A write
takes effect at the clk edge that samples ``reg_we``. Read data of ``reg_addr`` appears
on ``reg_rdata`` the cycle after, from a register. Bits not listed read as 0 and ignore
writes.

Byte registers
--------------

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 8 62

   * - address
     - name
     - access
     - reset
     - fields
   * - 0x00
     - CTRL
     - RW
     - 0x0000
     - [0] train: writing 1 starts power-up training (reads 0). [1] track_en: tracking
       in granted slots once trained. [2] prbs_mode: every pin sends its own PRBS7 and
       counts errors; tracking pauses. [3] dbi_en: DC bus inversion of user data.
       [4] scan_req: writing 1 asks for a 2-D rescan of every trained pin (reads 0).
   * - 0x01
     - STATUS
     - RO
     - 0x0000
     - [0] trained: power-up finished (some pins may have failed). [1] fail: a step
       failed or timed out. [2] starved: no grant within INTERVAL. [3] busy: training,
       or tracking enabled. [7:4] step of the running sequencer (see logic.rst).
       [8] level warning: a level of code 1 or 6 lay beyond the ladder and was mended.
   * - 0x02
     - FAIL
     - RO
     - 0x0000
     - [7:0] first fail code since the last train (see logic.rst). [11:8] its pin.
   * - 0x03
     - START_DELAY
     - RW
     - 64
     - [6:0] delay code at which alignment starts.
   * - 0x04
     - QUARTER_UI
     - RW
     - 9
     - [3:0] nominal delay codes per quarter UI, the step of alignment and of the 1010
       search.
   * - 0x05
     - FLOOR_NUM
     - RW
     - 38
     - [7:0] solver floor numerator over 256.
   * - 0x06
     - SOLVE_PU
     - RO
     - 0
     - [15:0] solver busy cycles of the last power-up, all pins, divided by 256.
   * - 0x07
     - SOLVE_TR
     - RO
     - 0
     - [15:0] solver busy cycles of the last tracking re-solve (one pin), divided by 256.
   * - 0x08
     - INTERVAL
     - RW
     - 16
     - [7:0] starved rises when tracking sees no grant for this many units of 256
       words; 0 never.
   * - 0x09
     - SWAPS
     - RO
     - 0
     - [7:0] tables changed by tracking since power-up, held at 255.
   * - 0x0A
     - SETTLE
     - RW
     - 16
     - [5:0] VREF DAC settling to 1 mV after a full-scale step, in words.
   * - 0x0B
     - FAIL_PINS
     - RO
     - 0
     - [8:0] pins that failed at power-up; tracking leaves them out.
   * - 0x0C
     - QUARTER
     - RO
     - 9
     - [4:0] delay codes per quarter UI measured on the last pin trained; tracking
       steps with it.

Pin registers
-------------

Pin p (0..7 for DQ0..DQ7, 8 for DBI) has eight registers at 0x40 + 8p + k. Writes to
k = 0..4 reach the pin only while STATUS busy is low; a write to k = 6 clears it.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 14 56

   * - k
     - name
     - access
     - reset
     - fields
   * - 0
     - DELAY
     - RW
     - 64
     - [6:0] strobe delay code of the pin (``rx_delay``).
   * - 1
     - VREF_E
     - RW
     - 64
     - [6:0] VREF code of slicer E (``rx_vref_e``).
   * - 2
     - VREF_O
     - RW
     - 64
     - [6:0] VREF code of slicer O (``rx_vref_o``).
   * - 3
     - TABLE_LO
     - RW
     - 0x7000
     - [14:0] table entries 0..4, entry e at [3e+2:3e].
   * - 4
     - TABLE_HI
     - RW
     - 0x01ff
     - [8:0] table entries 5..7, entry e at [3(e-5)+2:3(e-5)].
   * - 5
     - LATENCY
     - RO
     - 32
     - [5:0] L in UI, decision stream index less the UI index it sampled, reported in
       24..39 (the logic knows L modulo 16).
   * - 6
     - PRBS_ERRORS
     - RO, W clears
     - 0
     - [3:0] words with a PRBS error on either slicer in prbs_mode, held at 15.
   * - 7
     - WIDTH
     - RO
     - 0
     - [6:0] width of the pin's last delay scan in delay codes, between its last
       passing codes.
