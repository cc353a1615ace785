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

Every block works at every crossing, and the wake-up, power-down, HOLD, gate
return and trim rows hold there. One block target is missed: the OTA comes
within 11.3 mV of triode at ff_hot_low and within 12.2 mV at ff_wcs, against
the 30 mV that the OTA was sized for (the loop bench's triode_margin_mv,
which adds the 0.1 V output swing). Its loop still has 90 and 97 degrees of
phase margin there, and the wake-up output is 129 and 180 mV, unclipped. It
is listed as open in signoff/pending.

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
     - 129.2
     - 91.0
     - 180.5
     - 123.6
   * - ready_margin_ns (wake)
     - 84.5
     - 87.7
     - 76.9
     - 80.4
   * - bias_settle_ns (wake)
     - 94.8
     - 112.0
     - 92.5
     - 116.7
   * - idd_ua (powerdown)
     - 0.233
     - 0.0005
     - 0.265
     - 0.018
   * - start_us (startup)
     - 0.019
     - 0.042
     - 0.036
     - 0.036
   * - vcm_v (startup)
     - 0.275
     - 0.291
     - 0.257
     - 0.292
   * - hold_idd_ua, hold_vgb_mv (lobias)
     - 0.042, 0.092
     - 0.00003, 0.0002
     - 0.057, 0.133
     - 0.0007, 0.0014
   * - tau_gbp_ns (lobias)
     - 10.8
     - 12.7
     - 15.8
     - 16.9
   * - S11 at 5.45 and 6.15 GHz, dB (balun)
     - -19.8, -13.0
     - -17.9, -17.9
     - -20.8, -10.5
     - -20.5, -12.7
   * - gate amplitude, V (balun)
     - 0.564
     - 0.589
     - 0.535
     - 0.559
   * - ron, ohm (quad)
     - 42.6
     - 68.2
     - 25.9
     - 62.4
   * - phase_return_deg (trim_step)
     - 0.0014
     - 0.0003
     - 0.0029
     - 0.0028
   * - pm_dm_deg, pm_cm_deg (loop)
     - 89.6, 73.9
     - 78.6, 71.8
     - 97.1, 78.8
     - 89.6, 81.7
   * - triode_margin_mv (loop)
     - 11.3
     - 58.7
     - 12.2
     - 44.2
   * - dc_gain_db (loop)
     - 47.3
     - 52.2
     - 47.7
     - 48.6
   * - f3db_mhz (loop)
     - 74.0
     - 107.1
     - 41.4
     - 50.2
   * - ready_ns (seq_cosim)
     - 468.4
     - 468.5
     - 468.4
     - 468.5

With VDDA at 1.32 V and VDDD at 1.08 V in power-down (supplies_apart), the
analog supply draws 0.265 uA with HOLD low or high, the same as at ff with
both supplies at 1.32 V, because every sequencer output into VDDA circuits
is low in power-down. The wake-up there takes 0.470 us with the IF valid
83.8 ns before READY.
