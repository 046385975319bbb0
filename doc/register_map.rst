Register map
============

The logic is controlled through a simple synchronous bus in the reference
clock domain. A write takes place on the rising edge of ref_clk at which
bus_sel and bus_write are both high. Read data is combinational: bus_rdata
shows the register at bus_addr while bus_sel is high and is 0 otherwise, so
you can sample it at the next rising edge. The registers are 16 bits wide and
the address is 7 bits.

The core releases its reset through a two-flop synchroniser on ref_clk, so a
write in the first two reference cycles after rst_n rises is lost. Wait at
least two cycles (the co-simulation top waits four) before the first access.

Registers
---------

Unlisted addresses read 0. Bits not named below read 0 and ignore writes.

========== ================ ====== ======= ==============================================================
Address    Name             Access Reset   Fields
========== ================ ====== ======= ==============================================================
0x00       CONTROL          rw     0       [0] enable, [1] spread_en, [2] recal, [3] manual
0x01       RATIO_INT        rw     12      [4:0] integer part of N (9 to 14 in service, 4 to 31 legal)
0x02       RATIO_FRAC       rw     0       [15:0] fraction of N in units of 2^-16
0x03       RING_HOLD        rw     80      [9:0] reference cycles that ring_fast is held after enable
0x04       MANUAL           rw     0       [4:0] band, [10:8] icp, [11] ring_fast, [12] pump_en,
                                           [13] force_en, [15:14] force_sel
0x05       GAIN_TARGET      rw     361     [11:0] G in units of 1/16 (22.56 x 16 = 361)
0x06       TRACK            rw     1       [0] enable, [1] recal at a code end
0x07       TRACK_INTERVAL   rw     512     [15:0] tracker interval in reference cycles (under 512 acts as 512)
0x08       STATUS           ro     0       [0] lock, [1] cal_fail, [2] loss_seen, [6:3] state,
                                           [7] track_end, [9:8] failure cause
0x09       RESULT           ro     0       [4:0] chosen band, [10:8] pump code
0x0A       BAND_COUNT       ro     0       [11:0] count of the last band-search window
0x0B       GAIN_DELTA       ro     0       [15:0] count at 0.64 vdd minus count at 0.36 vdd, signed
0x0C       TRACK_CODE       ro     128     [7:0] tracking code of the ring-bias reference
0x40-0x5F  TABLE            wo     0       32 signed 16-bit profile offsets of the fraction for
                                           the first half of the period
0x60-0x7F  reserved         --     --      writes are ignored, reads return 0
========== ================ ====== ======= ==============================================================

CONTROL.enable starts the sequence below when it rises and powers the loop
down when it falls, which also clears lock, cal_fail and the failure cause.
CONTROL.spread_en lets spread start once the loop has locked.
CONTROL.recal makes a loss of lock start a new calibration. CONTROL.manual
takes band, pump code, pump enable, force and ring_fast from MANUAL with
bias_en and vco_en high, and runs no calibration. Manual mode overrides
enable.

STATUS.loss_seen is set by every loss of lock and stays set until
CONTROL.enable falls. Writes to the table are dropped while spread is
requested or the profile is still running.

MANUAL[11] (ring_fast) lets a run that starts from preset codes choose the
ring-bias bypass.

Drift tracking
--------------

The tracking code sets the ring-bias reference ahead of its filter. It is
128 whenever the sequencer is not in the running state (power-down,
calibration, failure and manual mode), so the band search and the gain
measurement see the ring at the middle code. While the loop is running,
locked and TRACK.enable is set, the tracker reads the window comparators
(vctrl above 0.60 vdd, above 0.50 vdd and below 0.40 vdd) through two-flop
synchronisers once a reference cycle.

A tap held for a whole interval (TRACK_INTERVAL, 512 cycles or 2.05 us by
default) trips the tracker. It then steps the code by one, up when vctrl is
high. While the outer tap that tripped it holds its majority over an
interval, vctrl is still outside the dead band and the code steps again at
the end of that interval. It also steps each interval while spread runs and
the middle comparator never crossed in it, because vctrl is then farther
from mid-window than the triangle's own swing. Otherwise it judges the
middle comparator by its majority over the interval, or over one spread
period of 8064 cycles while the profile runs, so that the triangle's swing
of vctrl is never taken for drift. It steps once more if vctrl stayed on its
first side and stops when the majority changes. Inside the dead band,
between the outer taps, it does nothing.

TRACK_INTERVAL keeps any value written, but an interval under 512 cycles
acts as 512. A shorter interval stacks steps inside the ring's bias filter
(4 to 9 us), so the code runs ahead of the ring and can take vctrl out of the
window.

Clearing TRACK.enable or a loss of lock freezes the code where it is. A new
calibration returns it to 128, with ring_fast bypassing the ring-bias filter
during the start step as at enable.

When the code is at 0 or 255 and vctrl is still outside the dead band for a
whole interval (the outer tap held throughout it, or by majority once the
tracker has tripped), STATUS.track_end is set. It stays set until STATUS is
read. With TRACK[1] set the same event starts a new calibration from code
128, and track_end stays set through it, so you see it after the relock. An
interval in which spread runs and the middle comparator never crosses does
not set the flag when the outer tap has lost its majority. In that case
vctrl is inside the dead band with 80 to 150 mV of the window left at
0.70 V, and a needless calibration would stop the clock for about 5 us.

The code leaves the logic as trk[3:0], its low four bits in binary, and
trk_seg[14:0], a thermometer of its high four bits (trk_seg[k] is high when
code[7:4] is above k), both straight from flops.

Sequencer states
----------------

===== ============ ================================================================
State Name         Meaning
===== ============ ================================================================
0     off          power-down: bias, oscillator and pump off
1     start        bias and ring on, ring_fast high, vctrl forced to 0.50 vdd
2     settle       ring_fast low, filtered ring bias settling
3     band settle  band under test applied, divider at 8
4     band count   count window open or result awaited
5     gain settle  chosen band, vctrl forced to 0.36 or 0.64 vdd, divider at 4
6     gain count   count window open or result awaited
7     trim         vctrl forced back to 0.50 vdd while the pump code is worked out
8     lock wait    loop closed, waiting for lock
9     running      locked at least once since the loop closed
10    fail         calibration failed, loop open
11    manual       codes from MANUAL
===== ============ ================================================================

===== ========================================================================
Cause Failure
===== ========================================================================
1     the search ended on band 0 or 31, and that band does not reach the target
      within its control window
2     the gain difference was 0 or negative, or the pump code before clamping
      was below -1 or above 8
3     lock not seen within 4000 reference cycles of the start of calibration
===== ========================================================================

A failure sets cal_fail, turns the pump off, holds lock low and keeps vctrl
forced to 0.50 vdd with the oscillator running, so that the loop stays open at
a known frequency. The sequencer stays in the fail state until you clear
CONTROL.enable.

Start-up sequence
-----------------

The cycle counts below are in reference cycles (4 ns). The measured column
gives the cycle at which each step began, counted from the write of
CONTROL.enable, in ravspread_logic_tb, a logic simulation with a behavioural
oscillator and divider at N = 12. It comes from neither the model nor the
schematic.

============ =============================================================== ============== ========
Step         Action                                                          Cycles         Measured
============ =============================================================== ============== ========
start        bias_en, vco_en, ring_fast high, pump off, force at 0.50 vdd    RING_HOLD (80) 2
settle       ring_fast low, filtered ring bias settles                       16             82
band search  five binary steps and a sixth on the neighbouring band, each    6 x (80 + L)   98
             16 to settle, 64 to count and L to read the count
gain         0.36 vdd tap, then 0.64 vdd tap, each 32 to settle, 128 to      2 x (160 + L)  608
             count and L to read
trim         pump code worked out, vctrl forced back to 0.50 vdd             32             936
close        force released, pump on, modulus from the modulator             1              968
lock         first window boundary, then 8 windows of 32                     at least 288   1258
============ =============================================================== ============== ========

L is the time for the count to come back through the synchronisers, 2 to 3
divided cycles and 2 to 3 reference cycles, which was 4 to 5 cycles in the run
above. The calibration itself takes 928 + 8 L cycles (about 3.9 us) with the
default RING_HOLD, and lock came 290 cycles after the close, 5.0 us after
enable.

The band search holds the divider at 8 with no modulator dither, so the count
target is 8 x (N_int + N_frac/65536) edges in 64 reference cycles. It is
compared as count x 8192 against the 21-bit ratio, with no division. Each
binary step keeps its bit when the count is at or above the target (a higher
band is slower). The sixth step counts the band next to the fifth trial that
brackets the target with it: the next slower band after a kept step (band 30
from band 31), the next faster band after a dropped one. Band 0 is therefore
counted whenever the search ends there. The nearer of the two counts wins, and
a tie goes to the band counted last, so that an oscillator that gives no
edges ends on band 0 and fails there.

The gain counts use the chosen band with the divider at 4. When the search
has ended on band 0 or 31, the band is kept only if the target (32 N gain
counts) lies within the counts at the two taps widened by a quarter of their
difference on each side, which spans about 0.20 V to vdd - 0.20 V. This is
judged before the pump code. The count difference to the neighbouring band is
not used for this, because at an end of the bank one band step can be
narrower or wider than the control window. With the oscillator tables of the
logic bench (schematic osc bench runs at ss and ff) the step is 1.6 counts
between bands 30 and 31 at ff, so a 2.4 GHz target that band 31 reaches at
about 0.32 V would fail the step rule, and 5.8 counts between bands 0 and 1 at
ss, so the step rule would pass targets above band 0's reach. The pump code is
round(GAIN_TARGET/16 x N / delta) - 4, rounded half up and clamped to 0 to 7.
The product GAIN_TARGET x N is built by shift and add, and the rounded
quotient is found by comparing it with (2k - 1) x delta / 2 for k = 1 to 13,
one comparison a cycle.

Lock detection
--------------

A free-running counter of divided-clock edges crosses into the reference
domain in Gray code through two flops. At every 32-cycle window boundary the
detector takes the difference between that count and a free-running
reference count, modulo 1024. Lock asserts after 8 contiguous windows in which
the difference stays within +-1 of its value at the first boundary. Lock is
lost when the difference moves 2 or more from its value at lock. The loop then
stays closed and the detector starts acquiring again. If CONTROL.recal is set
when lock is lost, or is set later while lock is still lost, a new calibration
starts with 32 cycles of forced vctrl and then the band search (ring_fast
stays low).

A lasting frequency error e moves the difference by 32 e a window, so it is
flagged within about 2 / (32 e) windows: 0.5% within about 400 cycles and
0.1% within about 2000 cycles (8 us). Note that an error below about 0.8%
drifts less than 2 edges over the 8 windows of acquisition, so lock can
assert and then drop again while such an error lasts. Every drop sets
loss_seen.

The detector runs in lock wait and running, and in manual mode whenever the
pump is on and force is off. The 4000-cycle time-out applies only to a
calibration, never to manual mode.

Spread
------

Spread starts when CONTROL.spread_en is set and the loop has locked since it
closed (or at once in manual mode), and the profile always starts from entry
0, the table's zero crossing. The request is raised only while the profile is
idle, so after a recalibration spread resumes at the next zero crossing once
the previous period has run out. Clearing spread_en stops the profile at the
end of its period.

The table holds the first half of the 8064-cycle period, and the second half
plays the same entries negated, because a centred profile is antisymmetric
over half a period. The period is 64 segments of 126 divided-clock cycles.
Segment k is interpolated on every divided-clock cycle from node k to node
k + 1, where node k is entry k for k below 32 and minus entry k - 32 from 32
to 63, and node 64 is node 0. Segment 31 therefore runs from entry 31 to
minus entry 0, and segment 63 from minus entry 31 back to entry 0.

Never write 0x8000 to the table. Its negation wraps in 16 bits, so it would
play as -32768 in both halves. The profile solver, the bring-up driver and
the co-simulation top refuse it.

The modulus is 8 during the band search and 4 during the gain counts, with no
modulator dither. Otherwise it is N plus the profile offset plus the MASH
step, clamped to 4 to 31. The ratio and the divider mode cross into the
divided-clock domain together, as held data qualified by a toggle.

Clock-domain crossings
----------------------

============================== ========= ================================================
Signal                         Direction Crossing
============================== ========= ================================================
rst_n                          both      asynchronous assert, release through two flops
ratio and divider mode         ref to fb held data, toggle through two flops each way
count window                   ref to fb two-flop synchroniser
window active (done)           fb to ref two-flop synchroniser
window count                   fb to ref held data, read once active is seen low
free-running edge count        fb to ref Gray code through two flops
spread request                 ref to fb two-flop synchroniser
profile busy                   fb to ref two-flop synchroniser
profile table                  ref to fb static while spread runs
============================== ========= ================================================

A window that the divided clock never saw open (a stopped oscillator) reads as
a count of 0 rather than the count left from the window before.

For timing, every crossing above is a false path between the two clocks
except the Gray count, which needs a maximum delay of one divided-clock period
(1.0 ns) from the Gray register to the first reference flop, so that no more
than one bit can be in flight when it is sampled.

Preset image
------------

The transistor loop runs start with every block on and the codes set, with
no bus traffic. The parameters of ravspread_logic give this image:

=============== ======= ==========================================================
Parameter       Default Effect
=============== ======= ==========================================================
RESET_MANUAL    0       1 resets CONTROL to manual mode and MANUAL to the codes below
RESET_BAND      16      band in MANUAL at reset, and the band output while powered down
RESET_ICP       3       pump code in MANUAL at reset, and the icp output while powered down
RESET_PUMP_EN   1       pump enable in MANUAL at reset when RESET_MANUAL is 1
=============== ======= ==========================================================

Set RESET_PUMP_EN to 0 for the open-loop runs, which need the pump off from
reset.

Co-simulation top
-----------------

rtl/cosim/ravspread_cosim.sv wraps the logic for d_cosim with din =
{rst_n, fb_clk, ref_clk} and dout = {cal_fail, lock, ring_fast, vco_en,
bias_en, force_sel[1:0], force_en, pump_en, icp[2:0], band[4:0],
modulus[4:0]}. Bits 19 to 0 are as in the earlier 20-bit top, so a deck must
list all 22 outputs. The tracker has ports of its own after these, because
the shims pass at most 32 bits a port: track_in = {vc_hi, vc_mid, vc_lo},
pulled low so that a deck that leaves them open sees vctrl inside the dead
band, and track_out = {track_en, trk_seg[14:0], trk[3:0]}.

After reset the top writes the registers over the bus, one a reference cycle.
By default it writes RATIO_INT, RATIO_FRAC, the table if one is given, MANUAL
from +band, +icp, +ring_fast, +pump_en, +force and +force_sel, and then
CONTROL with manual set. With +cal=1 it writes RATIO_INT, RATIO_FRAC,
GAIN_TARGET (+gain_target, default 361), RING_HOLD if +ring_hold is given, the
table, and CONTROL with enable, and recal when +recal=1. With +spread=1 a last
write adds spread_en once +spread_start divided cycles have passed since
reset.

The build defines RESET_MANUAL, RESET_BAND, RESET_ICP and RESET_PUMP (default
1) set the preset image, and RESET_ON is taken as RESET_MANUAL. The defaults
of +band, +icp and +pump_en follow the defines, so a preset image keeps its
codes when the plusargs are left out. A garbled or missing table, or a ratio
out of range, drives every output unknown.

The top prints its settings and a line each time lock or cal_fail changes,
for example ``ravspread_cosim: lock=1 at 5318000000 ps``.
