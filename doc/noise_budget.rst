Noise budget as built
=====================

The mixer is a dual-gate stack in each half, an RF device in weak inversion (16 fingers of
nfet_01v8_lvt, 20 um by 0.5 um) under a minimum LO switch, loaded by a poly resistor. The replica
half is the same stack with its RF gate at bias and the same LO, so the DC level and the LO
feedthrough appear as common mode at the IF amplifier. Each half is sized for 8 uA while the window
is open, and the gate-bias leg that stays on between windows adds about 1.6 uA.

The plan gave the mixer 55 nV/rtHz at its output, both halves together. As built it gives about
100 nV/rtHz, because the replica's RF device adds channel noise of its own, as large as the signal
half's, and both load resistors add theirs.

Mixer output noise
------------------

Noise bench at tt, 10 to 30 MHz, from ``signoff sim signoff/wurx.toml noise --corner tt`` at commit
1c52ef4. The contributions add in power.

.. list-table::
   :header-rows: 1

   * - Contributor
     - nV/rtHz
   * - signal half (RF device, LO switch, enable)
     - 67.7
   * - replica half
     - 67.9
   * - load resistors
     - 28.1
   * - gate bias, port and BAW
     - 10.4
   * - IF amplifier first stage, seen at the mixer output
     - 7.4
   * - total
     - 100.7

The same bench gives 100.7, 99.8 and 100.6 nV/rtHz at tt, ss_cold and ff_hot in the CI run of
commit 778777b.

The bench sorts the noise by device name. On the extracted IF amplifier the first stage's devices
carry Magic's names, so noise_ifamp_stage1 reads 0 and noise_ifamp_other holds the whole amplifier.
The table above is from the schematic.

Why it stays
------------

Dropping the replica's noise would take its RF device out of the stack, and the replica is what
keeps the LO feedthrough and the DC shift of the enable out of the IF amplifier's differential
input. Halving the input-referred noise by current alone would take four times the mixer current, against a
power row that stands at 32 uW of its 40 uW stretch. The sensitivity row decides whether more is
needed, and it does not: the estimate is -71.3, -70.2 and -68.9 dBm at tt, ss_cold and ff_hot (CI
run of commit 778777b), 14 dB inside the -55 dBm limit and 7 dB inside the -62 dBm stretch at the
worst corner.
