CTIA: read noise above the limit in two states
==============================================

With the two-state noise bench the first cut read 468.4 e- at ss_hot and 485.7 e- at ff_hot_low against 400 e- (see noise_single_state). The CTIA sinks gave 311.2 e- and the input pair 183.7 e- at ff_hot_low. A split by band showed that the CTIA's share came mostly from wideband noise frozen at the clamp and at the sample, while the sinks' low-band part was mostly flicker.

The wideband variance of a single-stage OTA scales as n kT / (beta C_L), where n counts the noise of the sinks against the pair's. The sinks carry the half tail plus the folded current (63 uA) and must fit, with the NMOS cascode, under the CTIA output's 0.45 V start. That leaves about 0.25 V of vdsat for them, so their gm stays near 0.5 mS. A third of the pair's gm would need the pair deep in weak inversion, and the wider pair that this takes adds gate capacitance at IN, which raises the noise gain (attempt 1b). The attempts therefore lowered the sinks' gm as far as the headroom allows, gave them more area for flicker, and loaded the CTIA output.

Figures come from the noise deck as ``signoff sim`` writes it for each corner, run by ngspice with ctia_ota replaced (scratch runs), except the last table, which is ``signoff sim signoff/readout.toml noise --corner CORNER --samples 0`` at commit b5c2b6e.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - read_noise_e
   * - 1
     - 8 pF of MIM load on OUT, sinks 104/8 um (four times the area at the same W/L)
     - 359.6 tt, 414.2 ss_hot, 433.3 ff_hot_low
   * - 1b
     - as 1, input pair 150/1.5 um
     - 392.1 tt
   * - 2
     - 12 pF load, sinks 90/8 um (more vdsat), ncas diode 1.15/4 um
     - 347.2 tt, 305.9 ss_cold, 401.8 ss_hot, 388.0 ff_hot, 421.3 ff_hot_low
   * - 3
     - as 2 with 16 pF load, or with sinks 135/12 um
     - 16 pF: the held-gain transient did not converge and the gain stage's clamp noise rises with the load; 135/12 um: 418.8 ff_hot_low, 2.5 e- for half as much sink area again, not taken

The design keeps attempt 2 with the faster tail filter of ctia_filter_startup.

.. list-table::
   :header-rows: 1

   * - Corner
     - read_noise_e
     - CTIA pair, sinks, rest
     - gain stage
     - driver
     - bias, pad, int_bank
   * - tt
     - 349.8
     - 125.3, 167.3, 89.9
     - 223.5
     - 114.2
     - 85.9, 10.2, 1.7
   * - ss_cold
     - 307.6
     - 112.2, 144.6, 74.2
     - 197.3
     - 109.5
     - 67.7, 8.7, 1.0
   * - ss_hot
     - 404.0
     - 137.9, 183.0, 88.0
     - 257.9
     - 136.1
     - 100.1, 85.4, 23.5
   * - ff_hot
     - 391.1
     - 133.3, 183.2, 100.9
     - 241.3
     - 115.2
     - 98.4, 85.3, 53.7
   * - ff_hot_low
     - 424.0
     - 135.1, 185.5, 100.9
     - 273.2
     - 139.6
     - 111.6, 85.5, 53.8

The row is still missed at ss_hot and ff_hot_low after three attempts. The CTIA's own share at ff_hot_low is 250.6 e- root sum of squares. The blocks outside ctia_ota give 350 e- there, so no change to ctia_ota alone can meet 400 e- at that corner. The gain stage's share rose from 237.3 to 273.2 e- with the load, because a stiffer CTIA output holds the gain OTA's reset noise across Cs. Its largest device is the gain OTA's bias diode xmb (171 e- at the clamp at ff_hot_low), then the gain OTA's input pair (90 e- each at the clamp) and the bias block's xmt and xmt2 (about 70 e- each at the clamp). The ESD diode of the pad model gives 84 e- in the low band at 85 C. The sinks' gm is 0.49 mS against the pair's 0.57 mS at ss_hot, not a third of it.
