Registers
=========

The gain-control logic is configured through a small APB register block in the ``pclk`` domain. The bus has
eight data bits and four address bits, and it has no ``pready`` or ``pslverr``, so every transfer takes a setup
and an access cycle. A write is taken on the access cycle, and read data is valid during it. ``presetn`` is the
only reset of the whole logic, and it must be released synchronously to ``pclk``. Addresses 0xC to 0xF read 0
and ignore writes, as do writes to the read-only registers.

Register map
------------

=======  ========  =============  ====  ======  =====
Address  Register  Field          Bits  Access  Reset
=======  ========  =============  ====  ======  =====
0x0      CTRL      mode           1:0   RW      0
0x0      CTRL      nsel           3:2   RW      3
0x0      CTRL      restart        4     W1      0
0x1      STATUS    lock           0     RO      0
0x1      STATUS    ref_lost       1     RO      0
0x1      STATUS    cal_done       2     RO      0
0x1      STATUS    cal_fail       3     RO      0
0x1      STATUS    step           5:4   RO      0
0x2      BAND      band           2:0   RW      4
0x2      BAND      override       7     RW      0
0x3      TRIM      code           4:0   RW      16
0x3      TRIM      override       7     RW      0
0x4      RULE0     entries 0-3    7:0   RW      0xF8
0x5      RULE1     entries 4-7    7:0   RW      0xFF
0x6      RULE2     entries 8-11   7:0   RW      0xF8
0x7      RULE3     entries 12-15  7:0   RW      0xFF
0x8      PHASE     step           1:0   RW      3
0x9      COUNT     magnitude      2:0   RO      0
0x9      COUNT     sign           3     RO      0
0xA      TRIMDIFF  difference     7:0   RO      0
0xB      CAL       band           2:0   RO      0
0xB      CAL       code           7:3   RO      0
=======  ========  =============  ====  ======  =====

A W1 bit acts when you write 1 to it and clears itself. The feedback ratio is N = 6 + nsel, so the reset
value gives N = 9. The gain modes are listed below.

====  ===================  ==========================================
mode  Name                 Gain step while the loop runs
====  ===================  ==========================================
0     automatic            from the rule table and PHASE
1     fixed low            0
2     fixed high           3
3     power-down           none, the loop is off
====  ===================  ==========================================

The window counters compare reference and feedback edges over eight reference cycles. Their difference d,
saturated to plus or minus 7, is held in sign and magnitude form and addresses the rule table, and COUNT shows
the last value. Entry k of the table is the gain step for the address {sign, magnitude} = k, and it is held in
RULE(k/4) bits 2(k%4)+1 to 2(k%4). The default table gives step 0 for d = 0, step 2 for a magnitude of 1 and
step 3 above. While ``early`` or ``late`` has fired in the current window, the step is at least the PHASE step.

Normal operation
----------------

After reset the logic calibrates the loop and then lets it acquire. You normally write CTRL once with the
ratio and the gain mode, then wait for STATUS.lock. The cold start runs these steps, with the times that the
logic testbench measures at N = 9 and a feedback clock near the reference.

=======================================================  ==========================
Step                                                     Reference cycles
=======================================================  ==========================
Start and settling wait (16 fb cycles) and first count   47
Second and third band-search counts                      24 each
Count over 64 cycles with the pump held                  71
Coarse count over 16 cycles with ``test`` on             38
Fine count over 64 cycles with ``test`` on               71, or 86 at half the code
Division and start of acquisition                        11
=======================================================  ==========================

Each count is 16 or 64 reference cycles of the oscillator at the preset control voltage, and about seven more
cycles go to the handshakes around it. The band search keeps the fastest band whose count is at or below
16 N - 2. The trim then sets the code that gives the target bandwidth, from the difference between the counts
with ``test`` on and with the pump held, which TRIMDIFF shows (saturated at 255). When the coarse count shows a
test step past the pump's linear range, the fine counts run at half the fixed trim code. cal_done rises when
preset and hold fall and acquisition begins, and lock follows once the loop has locked.

A write of a new nsel, or a write of 1 to CTRL.restart, repeats the cold start. The trim always starts again
from the fixed code. CTRL.restart reads 1 until the logic has taken it. A restart is held as a request until
the next register set starts across to the fb domain, so several restart writes before then give one
restart, and a restart written after that set has started gives another. A change of mode between 0, 1 and 2
takes effect within a few fb cycles and does not restart anything.

Calibration failures
--------------------

cal_fail rises in each of these cases:

- The search rejects every band and band 0 itself counts above 16 N - 2, so the ring is too fast.
- The search keeps band 7 and its count is below 7/8 of 16 N - 2. This is more than one band step slow, so
  lock would leave no tuning for the temperature drift.
- The trim difference is zero or negative, or the code would fall outside 1 to 31.
- Lock has not asserted 125 reference cycles (2 us) after acquisition began. Only reference cycles count, so
  the time stands still while the reference is missing.

The first failure repeats the cold start once, and cal_fail stays high during the repeat. If the repeat locks,
cal_fail falls. A second failure parks the loop with preset and hold high, cal_done low and cal_fail high,
until you restart, change nsel, power down or reset.

A reference that stops inside a count spoils that count, which is then repeated once the reference is back.
The counter checks the reference at a quarter of the oscillator rate and finds a gap of 0.1 us for any
oscillator between 250 MHz and 1 GHz. STATUS.ref_lost reports the reference-loss detector of the running
loop, which starts with acquisition, so it stays low during calibration.

While the reference is lost, the pump is held and the PFD is cleared: pfd_clear rises with the loss, and
each phase flip-flop takes a low at its next clock edge. The loss ends on a rising fb edge after the second
returning reference edge, and pfd_clear falls on the second falling reference edge after that, half a period
from any rising reference edge. The first edge to arrive then starts the first pulse, so a returning
reference that leads fb is taken as a lead and not as a lag of almost a whole period. The divider's fb is
high for only about one oscillator period, so a falling fb edge would not serve.

Overrides
---------

Set BAND.override to skip the band search and use BAND.band, and set TRIM.override to skip the trim and use
TRIM.code. With both set, the settling wait is skipped too, and acquisition begins a few fb cycles after the
cold start, which is how the ngspice settling run starts. While the loop runs, the band and code outputs follow
the register fields of a set override, except while the reference is lost, when they are frozen. To change
an override cleanly, write the register and then write CTRL.restart.

BAND and TRIM read back the values that you wrote. CAL shows the band and code in use, whether calibration
chose them or an override set them.

Power-down
----------

Write mode 3 to power down. bias_en falls straight from the register flop, the fb domain and the reference side
of the calibration counter are held in reset, and STATUS reads 0. The registers keep their values. Write any
other mode to leave power-down, and the logic runs a full cold start once the oscillator and fb are running
again. That cold start uses the registers as they are at wake, so an override that you set or clear during
power-down takes effect in it, and it also serves a restart written before or during power-down. Power-down
has its own register flop, so a write from mode 1 to mode 2 never passes through it.

Clock-domain crossings
----------------------

The logic has four clocks (``pclk``, ``fb``, ``ref`` and ``ckosc``), and the calibration counter uses ``ckosc``
divided by four as a fifth. Every crossing uses one of the schemes below. The data held by a handshake is never
sampled while it changes, so timing analysis can treat the paths from it as false paths.

===================================  ========================================================================
Crossing                             Scheme
===================================  ========================================================================
Control registers, pclk to fb        Toggle handshake carrying CTRL, BAND, TRIM, the rule table, PHASE and a
                                     restart toggle as one held set. A write marks the set pending, and a
                                     restart request changes the toggle once, in the next set sent. While
                                     bias_en is low the send side is cleared and the receive side is held in
                                     reset, so the first set after wake is the present one.
Status, fb to pclk                   Toggle handshake carrying lock, ref_lost, cal_done, cal_fail, step, d and
                                     the trim difference, the band and code in use, sent again as soon as the
                                     last set was taken
Reference count, ref to fb           3-bit Gray count on the falling reference edge, two fb flops
early, late and miss to fb           Two-flop synchronisers
Count request, fb to ref             Toggle through two ref flops, window length and settling lead held
Count window, ref to ckosc           Two ckosc flops. The counter clear is asynchronous and is released only
                                     while the counter is stopped.
Reference check, ref to ckosc / 4    Toggle of every reference cycle through two flops of the divided clock
Count done, ref to fb                Toggle through two fb flops, 12-bit count and spoiled flag held
Resets                               presetn and power-down assert at once and release through two flops of
                                     fb and of ref
===================================  ========================================================================
