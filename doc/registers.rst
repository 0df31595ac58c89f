pll_ctrl registers and sequencer
================================

pll_ctrl brings the loop up from reset and watches it once locked. A sequencer on clk_ref steps
through band search, the helper loop, the vctrl and amplitude reads, the pulse-width trim and the
handover to the sampling pump, then qualifies lock. The register block runs on the APB clock
(pclk) with its own reset (presetn), so it still answers when the reference stops. The RTL is in
``rtl/`` (one module a file), and ``tb/`` holds the Icarus reset test and a self-checking unit
testbench around a behavioural oscillator.

Clocks and resets
-----------------

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Clock
     - Source
     - Logic in the domain
   * - clk_ref
     - buffered reference
     - sequencer, band-search and trim control, window timing, lock
   * - clk_cnt
     - div16
     - band-search counter
   * - clk_div
     - divide-by-32
     - div edges in each lock window, reference watchdog
   * - ring_div
     - pulse ring divided by 16
     - ring toggle for the trim
   * - pclk
     - APB clock, 50 MHz assumed by the WDOG reset value
     - registers, clock-stall watchdogs, lol, irq

Every domain has its own reset, asserted at once from rst_n (presetn for pclk) and released on
two edges of its own clock, so every output is known while the oscillator clocks are stopped.
Single bits cross through two-flop synchronisers. In the div domain the first stage samples on
the falling edge, because in lock the div edge rises within a few hundred ps of the reference.
Counts cross as static values qualified by a synchronised toggle. The flow's constraints must
declare the five clocks asynchronous.

Start-up sequence
-----------------

Reset holds the oscillator enabled with vctrl preset to 0.85 V. Writing CTRL.run starts the
sequence, and clearing it returns the sequencer to IDLE. The state number reads in STATUS.

.. list-table::
   :header-rows: 1
   :widths: 6 12 52 30

   * - State
     - Name
     - Operation
     - Controls high
   * - 0
     - IDLE
     - Waits for run.
     - en, preset
   * - 1
     - PRESET
     - 150 reference cycles (1.5 µs) for vctrl to settle on the preset.
     - en, preset
   * - 2
     - BAND
     - Binary search of the bank code counting div16 over 128 reference cycles a step (target 256
       counts), then the chosen code and the next higher one over 256 cycles each (target 512),
       keeping the nearer. A higher code is a lower frequency.
     - en, preset
   * - 3
     - HELPER
     - Helper loop on. It is quiet once fll_act stays low for 64 cycles after a clear (fll_en low
       for one cycle). After 500 cycles the vctrl read follows whether or not it is quiet, so only a
       vctrl outside the window steps the band.
     - en, fll_en
   * - 4
     - VCHECK
     - Four comparisons of vctrl against the ladder (sel high), 6 cycles each, give the vctrl code.
     - en, fll_en, sel
   * - 5
     - AMP
     - A late helper or a vctrl code outside LOCKCFG's bounds steps the band toward the middle of
       the vctrl range and returns to HELPER, once. A second such case, or a band at the end of the
       bank, ends in FAIL. Otherwise the amplitude is read the same way (sel low).
     - en, fll_en
   * - 6
     - TRIM
     - An amplitude code below its floor ends in FAIL. Otherwise the pulse-width trim runs in cal
       mode (below).
     - en, fll_en, cal
   * - 7
     - HANDOVER
     - One cycle with both pumps off.
     - en
   * - 8
     - QUALIFY
     - Sampling pump on. Windows restart at the first phase_ok, and four good 64-cycle windows in a
       row give lock. After 16 windows without lock the sequence restarts at HELPER.
     - en, ss_en
   * - 9
     - LOCKED
     - lock high until a loss of lock, which restarts at HELPER through RELOCK.
     - en, ss_en
   * - 10
     - RELOCK
     - One cycle with both pumps off, retry count cleared.
     - en
   * - 15
     - FAIL
     - CAL_FAIL. vctrl is held on the preset until run is cleared.
     - en, preset

fll_en and ss_en are registered decodes of the state, and HANDOVER and RELOCK sit between the two
pump states, so the two enables are never high together.

In the unit testbench the cold start at 98 MHz takes 1.53 µs of preset, 10.79 µs of band search,
about 2 µs of helper, 0.49 µs of reads, 2.12 µs of trim and 2.78 µs of qualification, and the
STATUS read shows lock at 19.98 µs. With one band retry it reads lock at 23.16 µs.

Lock and loss of lock
---------------------

A window qualifies when exactly 64 div edges fall between two synchronised window boundaries and
phase_ok is high at every reference edge of it. In LOCKED a single missed phase_ok is tolerated,
and any of these is a loss of lock:

* a window whose div count is not 64
* phase_ok low four cycles running
* no reference edge for 8 div cycles, seen in the div domain
* no div/64 toggle for 100 reference cycles, seen in the reference domain
* no ref/64 or div/64 toggle for WDOG pclk cycles (1 µs by default), seen in the pclk domain

The div-domain and pclk watchdogs clear lock asynchronously, so lock falls even when the reference
has stopped. lol in STATUS is set when the synchronised lock falls or a clock stalls while run is
set, and it stays set until written with one.

Pulse-width trim
----------------

The target width is

.. math::

   T = \min\left(65535, \left\lfloor \frac{T_{nom} \cdot A_0 \cdot K_{vco0}}{A \cdot K} \right\rfloor\right)

in units of Tref/4096 (2.44 ps at 100 MHz). A is the amplitude code as 2·code + 11, the middle of
its comparator bin in half ladder steps from ground (about 35 mV each at 1.8 V). K is the KVCO
entry of the locked band for the quarter of the vctrl range that holds the vctrl code. T equals
Tnom when A equals A0 and K equals Kvco0.

Each width is timed by reciprocal counting. ring_div is divided by 2 into a toggle that changes
every two ring_div periods. The reference cycles between two observed toggle edges at least 36
cycles apart (350 ns at 102 MHz) give n_ref, the ring_div periods between them n_ring, and
W = min(65535, 128·n_ref / n_ring). The binary search takes codes 8, then 4 or 12, and so on, and
times code 0 as a fifth measurement when every probe was longer than T. It keeps the nearer of the
two codes around T. A target more than half a step beyond an end, 2T > 3·W(15) − W(14) or
2T < 3·W(0) − W(1), sets the sticky trim-range bit. For example, a target 30 % above W(15) selects
code 15 and sets the bit, and a target 3 % above it selects code 15 without it.

Register map
------------

Addresses are byte offsets on a 32-bit APB port. Status fields are copies from the reference
domain, refreshed through a handshake every few pclk cycles while clk_ref runs, and their reset
values are the values read once the first copy has arrived. The configuration registers
(LOCKCFG, TNOM, TCONST, KVCO) accept writes only while run is low and the sequencer is in IDLE.

.. list-table::
   :header-rows: 1
   :widths: 8 10 52 14 16

   * - Offset
     - Name
     - Fields
     - Reset
     - Access
   * - 0x00
     - CTRL
     - [0] run, [8] lol interrupt enable, [9] cal_fail interrupt enable, [10] trim-range interrupt
       enable
     - 0x0000_0700
     - read/write
   * - 0x04
     - STATUS
     - [0] lock, [1] lol, [2] cal_fail, [3] trim-range, [4] reference stall, [5] div stall,
       [11:8] state, [13:12] band retries
     - 0x0000_0000
     - [3:1] write one to clear, others read-only
   * - 0x08
     - BAND
     - [3:0] bank code
     - 0x0000_0008
     - read-only
   * - 0x0C
     - TRIM
     - [3:0] pw code, [11:8] amplitude code, [15:12] vctrl code, [31:16] target T
     - 0x0000_0008
     - read-only
   * - 0x10
     - COUNT
     - [13:0] div16 count of the kept band over 256 cycles, [31:16] measured width W of the kept
       pw code
     - 0x0000_0000
     - read-only
   * - 0x14
     - LOCKCFG
     - [3:0] lowest accepted vctrl code, [7:4] highest accepted vctrl code, [11:8] amplitude
       floor code, [13:12] band retries allowed, [23:16] WDOG stall limit in pclk cycles
     - 0x0032_13D2
     - read/write
   * - 0x18
     - TNOM
     - [15:0] Tnom in Tref/4096
     - 0x0000_009F
     - read/write
   * - 0x1C
     - TCONST
     - [7:0] A0, [15:8] Kvco0 in MHz/V
     - 0x0000_6416
     - read/write
   * - 0x40 + 4·b
     - KVCO\ *b*
     - Kvco of band *b* in MHz/V for vctrl codes 0 to 3 [7:0], 4 to 7 [15:8], 8 to 11 [23:16] and
       12 to 15 [31:24]
     - per band, below
     - read/write

The reset values of TNOM, TCONST, the amplitude floor and the KVCO table are the design's trim
constants. benches/trim_constants.py measures them at tt on the oscillator leaves and the sampler
in the loop's own surroundings and writes them into the register block. Kvco0 is 100, so every
table entry is in MHz/V. A0 is the tt lock amplitude in half ladder steps, Tnom gives a trimmed
Kpd·Kvco of 210 µA/rad·MHz/V at tt, and the floor sits three amplitude codes under the tt lock
amplitude.

.. list-table::
   :header-rows: 1
   :widths: 10 20 40

   * - Band
     - KVCO reset
     - Kvco for vctrl codes 0-3, 4-7, 8-11, 12-15 (MHz/V)
   * - 0
     - 0x6674_746E
     - 110, 116, 116, 102
   * - 1
     - 0x6372_726C
     - 108, 114, 114, 99
   * - 2
     - 0x6170_6F6A
     - 106, 111, 112, 97
   * - 3
     - 0x5F6E_6C68
     - 104, 108, 110, 95
   * - 4
     - 0x5E6B_6966
     - 102, 105, 107, 94
   * - 5
     - 0x5B69_6664
     - 100, 102, 105, 91
   * - 6
     - 0x5966_6462
     - 98, 100, 102, 89
   * - 7
     - 0x5864_6260
     - 96, 98, 100, 88
   * - 8
     - 0x5662_5F5D
     - 93, 95, 98, 86
   * - 9
     - 0x5460_5C5B
     - 91, 92, 96, 84
   * - 10
     - 0x515E_5A5A
     - 90, 90, 94, 81
   * - 11
     - 0x515C_5858
     - 88, 88, 92, 81
   * - 12
     - 0x4F5A_5656
     - 86, 86, 90, 79
   * - 13
     - 0x4D59_5454
     - 84, 84, 89, 77
   * - 14
     - 0x4D56_5253
     - 83, 82, 86, 77
   * - 15
     - 0x4C55_5051
     - 81, 80, 85, 76

irq is high while lol, cal_fail or trim-range is set with its enable. The lol output is the
STATUS lol bit. PREADY is always high and PSLVERR always low.

Bring-up
--------

The bring-up code writes TNOM, TCONST and the KVCO table from the sampler bench run in the loop's
own surroundings, writes LOCKCFG if pclk is not 50 MHz, and then sets CTRL.run. It polls STATUS
until the state reads LOCKED (9) or FAIL (15), or waits for irq.

Verification
------------

``tests/test_rtl.py`` runs Verilator lint (-Wall), a Yosys elaboration that must hold no latch,
the Icarus reset test and the unit testbench, and checks that each bench catches a planted slip
(a flop without reset, an inverted band comparison, the farther trim code, a lock flop without
its asynchronous clear). The reset test asserts both resets with every clock stopped and the
analog inputs unknown, runs clk_ref and pclk under reset, stops them, then releases reset with
the oscillator clocks still stopped, and prints ``unknown_outputs``. The logic bench
(``benches/logic.py``) runs it and prints that figure. The unit testbench covers lock at 98 and 102 MHz, a
target 35 MHz below the searched band with and without a band retry, a bank gap that ends in
CAL_FAIL after one retry, an amplitude below its floor, six trim targets, phase_ok missed for three
and for four cycles in lock, and the reference or the oscillator stopped in lock, each read over
APB as lock low and lol high within 2 µs (0.22 and 0.64 µs) and locked again 6 µs after the clock
is restored. The bench
around the phase-domain model (the logic_bench row) is not built yet.
