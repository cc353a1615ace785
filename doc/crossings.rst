Crossings
=========

Before the corners count as closed, each block's shortest bench was run once,
outside CI, where the specification's ranges cross: fast and hot at the low
supply, slow with bcs passives, fast with wcs passives, slow and hot at the
low supply, and the two supplies apart in power-down. The drawn blocks are
extracted (quad, trim bank, OTA) and the others are schematics. The corners
are in bench/crossings.toml, and the runs were made by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA
     - VDDD
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.08 V
     - 1.08 V
     - 85 C
     - bcs
   * - ss_bcs
     - ss
     - 1.08 V
     - 1.08 V
     - -40 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 1.32 V
     - 85 C
     - wcs
   * - ss_hot_low
     - ss
     - 1.08 V
     - 1.08 V
     - 85 C
     - wcs
   * - supplies_apart
     - ff
     - 1.32 V
     - 1.08 V
     - 85 C
     - bcs

Results
-------

The figures below come from ``make crossings`` on the circuits of commit
fb16c8f, with the TIA's input resistors. Every block works at every crossing, and the wake-up,
power-down, HOLD, gate return, gate stress and trim rows hold there. Two
targets are missed:

- At ff_hot_low the wake bench's bias_settle reads 354 ns against the
  project's 125 ns row: the bias settles more slowly at the low supply and
  hot. The wake-up still takes 0.470 us with the IF valid 120 ns before
  READY, because bias_en rises with PD and the IF is released only after the
  eight bias clocks. It is listed in signoff/pending.
- The OTA's triode margin (the loop bench's triode_margin_mv, which adds the
  0.1 V output swing) is 20.5 mV at ff_hot_low and 5.7 mV at ff_wcs against
  the 30 mV the OTA was sized for, set by the input loop's reference pair.
  Its loops keep 58 and 60 degrees there and the wake-up output is 62 and
  70 mV, unclipped. It is listed in signoff/pending.

The IF now settles 119 to 120 ns before READY at every crossing. Before the
input resistors it settled 59.3 ns before READY at ss_bcs.

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - ff_hot_low
     - ss_bcs
     - ff_wcs
     - ss_hot_low
   * - wake_us (wake)
     - 0.470
     - 0.470
     - 0.470
     - 0.470
   * - final_mv (wake)
     - 62.3
     - 56.7
     - 69.6
     - 61.9
   * - ready_margin_ns (wake)
     - 120.0
     - 118.8
     - 119.8
     - 119.6
   * - bias_settle_ns (wake)
     - 353.9
     - 79.2
     - 74.5
     - 92.5
   * - idd_ua (powerdown)
     - 0.273
     - 0.0005
     - 0.308
     - 0.021
   * - start_us (startup)
     - 0.011
     - 0.043
     - 0.038
     - 0.038
   * - vcm_v (startup)
     - 0.275
     - 0.291
     - 0.257
     - 0.292
   * - hold_idd_ua, hold_vgb_mv (lobias)
     - 0.035, 0.097
     - 0.000, 0.0004
     - 0.051, 0.150
     - 0.0006, 0.0016
   * - tau_gbp_ns (lobias)
     - 10.8
     - 12.6
     - 15.7
     - 16.8
   * - S11 at 5.45 and 6.15 GHz, dB (balun)
     - -19.1, -12.2
     - -19.2, -12.0
     - -20.4, -10.3
     - -21.3, -10.8
   * - gate amplitudes LOP, LON, V (balun)
     - 0.591, 0.553
     - 0.596, 0.558
     - 0.541, 0.543
     - 0.555, 0.560
   * - gate_peak_v (balun)
     - 1.130
     - 1.296
     - 1.074
     - 1.187
   * - ron, ohm (quad)
     - 42.6
     - 68.2
     - 25.9
     - 62.4
   * - phase_return_deg (trim_step)
     - 0.0001
     - 0.0004
     - 0.0031
     - 0.00002
   * - pm_dm_deg, pm_cm_out_deg, pm_cm_in_deg (loop)
     - 70.6, 58.3, 60.0
     - 66.0, 53.5, 53.4
     - 78.0, 69.6, 60.7
     - 75.5, 60.6, 56.3
   * - triode_margin_mv (loop)
     - 20.5
     - 94.4
     - 5.7
     - 44.4
   * - dc_gain_db (loop)
     - 47.6
     - 52.4
     - 47.5
     - 48.7
   * - f3db_mhz (loop)
     - 177.4
     - 178.7
     - 120.4
     - 109.7
   * - vn_nv (noise)
     - 17.1
     - 14.6
     - 16.3
     - 18.3
   * - ready_ns (seq_cosim)
     - 468.4
     - 468.5
     - 468.4
     - 468.5

With VDDA at 1.32 V and VDDD at 1.08 V in power-down (supplies_apart), the
analog supply draws 0.308 uA with HOLD low or high, the same as at ff with
both supplies at 1.32 V, because every sequencer output into VDDA circuits
is low in power-down. The wake-up there takes 0.470 us with the IF valid
119.9 ns before READY.
