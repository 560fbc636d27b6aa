Crossings and mismatch
======================

The five sign-off corners hold each end of process, supply and temperature together. Here the stage
is also run where the specification's ranges cross, outside CI, with every testbench of the sign-off
and the specification's limit on each row.

====================  =======  ======  =====  ================
Crossing              Process  Supply  Temp   Passives
====================  =======  ======  =====  ================
sf_cold               sf       1.62 V  -40 C  typical
fs_cold               fs       1.62 V  -40 C  typical
ff_cold               ff       1.98 V  -40 C  typical
ff_hot_low            ff       1.62 V  85 C   typical
ss_hot_high           ss       1.98 V  85 C   typical
ff_hot_rc_high        ff       1.98 V  85 C   res and cap high
ss_cold_rc_low        ss       1.62 V  -40 C  res and cap low
ss_cold_high_rc_high  ss       1.98 V  -40 C  res and cap high
====================  =======  ======  =====  ================

Mismatch is run at ss_cold, where settling and the wake have the least margin, and at ss_cold_high,
where the stage's offset is largest, with 30 fixed-seed samples of settle, wake and loop. Every
sample must hold the row's limit, and the stage's offset sigma is held to 3 mV at both.

The commands are ``make crossings`` (``signoff run crossings/crossings.toml``) and ``make mismatch``
(``signoff run crossings/mismatch.toml``). The tables below were typed out from each run's
``spec/values.csv`` by ``doc/values_table.py``.

Crossings
---------

``signoff run crossings/crossings.toml`` at commit 8bbead5, with every cell from its layout, the
stage as the flat extraction of the drawn top level and the kit's standard cells from the kit's
layouts, ended in SIGNOFF PASS. Every row holds at every crossing. The stretch noise row is over
300 uV at ff_hot_low and ss_hot_high. The table gives vos_stage as its magnitude, and it is
negative at ff_cold, ff_hot_low and ff_hot_rc_high (signed in the settle runs' logs).

=================  ====  =======  =======  =======  ==========  ===========  ==============  ==============  ====================
Row                Unit  sf_cold  fs_cold  ff_cold  ff_hot_low  ss_hot_high  ff_hot_rc_high  ss_cold_rc_low  ss_cold_high_rc_high
=================  ====  =======  =======  =======  ==========  ===========  ==============  ==============  ====================
settle             ns    353.8    371.9    327.8    348.7       322.6        436.7           267.5           418.1
gain                     3.996    3.995    3.997    3.997       3.998        4.001           3.992           4.002
wake               ns    1096.2   1116.4   1066.5   1085.4      1054.2       1167.3          1013.8          1157.8
wake_reset_margin  ns    318.8    298.8    358.0    361.2       351.4        298.7           369.7           316.3
idd_pd             nA    1.161    1.266    1.953    6.471       2.689        9.574           1.239           1.908
pm_amp             deg   88.55    91.39    87.75    87.88       87.77        88.40           90.74           88.46
pm_reset           deg   70.08    56.16    73.08    68.30       71.60        75.20           68.08           75.35
vos_sys            mV    0.094    0.0554   0.0356   0.0523      0.035        0.0313          0.0687          0.0367
vos_stage          mV    0.05959  0.09951  0.1277   0.3488      0.09597      0.4214          0.3652          0.388
ref_startup        uA    8.086    8.086    8.649    10.65       11.83        9.642           10.11           7.62
noise              uV    237.5    236.6    240.8    300.3       303.2        288.7           248.7           231.1
gm_amp             dB    26.95    23.26    24.66    26.01       24.46        25.46           23.22           24.61
gm_reset           dB    16.62    21.17    16.32    17.67       16.36        17.74           17.23           16.83
=================  ====  =======  =======  =======  ==========  ===========  ==============  ==============  ====================

Mismatch
--------

``signoff run crossings/mismatch.toml`` at commit 08de91d, with the stage of the crossings run
above, ended in SIGNOFF PASS. The range of the 30 samples at each corner, against the figures of
``make signoff`` without mismatch in the README:

=================  ====  ================  ===============  =======
Row                Unit  ss_cold           ss_cold_high     Limit
=================  ====  ================  ===============  =======
settle             ns    380.7 to 573.2    190.3 to 277.6   <= 1000
wake               ns    1146.4 to 1287.1  938.7 to 1001.7  <= 2000
wake_reset_margin  ns    187.4 to 268.3    380.8 to 443.0   >= 100
pm_amp             deg   89.90 to 92.89    86.46 to 87.62   >= 55
pm_reset           deg   65.42 to 74.82    66.92 to 71.42   >= 45
gm_amp             dB    21.97 to 26.68    22.23 to 25.32   >= 10
gm_reset           dB    15.81 to 20.49    13.08 to 16.73   >= 10
vos_stage_sigma    mV    0.234             0.224            <= 3
=================  ====  ================  ===============  =======

The stage's offset in the same settle runs (printed, with no row on single samples) reads -0.498
to +0.590 mV at ss_cold and -0.260 to +0.829 mV at ss_cold_high, every sample within +-1 mV.
Every sample leaves at least 187.4 ns between sum's recovery and phi1e's first fall (ss_cold,
sample 5), so no error is frozen on Cs in the wake conversion.
