Crossings and mismatch
======================

The four sign-off corners hold each end of process, supply and temperature together. Here the stage
is also run where the specification's ranges cross, outside CI, with every testbench of the sign-off
and the specification's limit on each row.

==============  =======  ======  =====  =========
Crossing        Process  Supply  Temp   Passives
==============  =======  ======  =====  =========
sf_cold         sf       1.62 V  -40 C  typical
fs_cold         fs       1.62 V  -40 C  typical
ff_cold         ff       1.98 V  -40 C  typical
ff_hot_low      ff       1.62 V  85 C   typical
ss_hot_high     ss       1.98 V  85 C   typical
ff_hot_rc_high  ff       1.98 V  85 C   res and cap high
ss_cold_rc_low  ss       1.62 V  -40 C  res and cap low
==============  =======  ======  =====  =========

Mismatch is run at ss_cold, where settling and the wake have the least margin, with 30 fixed-seed
samples of settle, wake and loop. Every sample must hold the row's limit.

The commands are ``make crossings`` (``signoff run crossings/crossings.toml``) and ``make mismatch``
(``signoff run crossings/mismatch.toml``). The tables below were typed out from each run's
``spec/values.csv`` by ``doc/values_table.py``.

Whole stage drawn
-----------------

``signoff run crossings/crossings.toml`` at commit 46405d8, with every cell from its layout, the stage as the flat
extraction of the drawn top level and the kit's standard cells from the kit's layouts, ended in
SIGNOFF PASS. Every row holds at every crossing. The stretch noise row is over 300 uV at
ff_hot_low and ss_hot_high. The stage's own offset (vos_stage, printed by the same settle runs; the
row was added to the crossings after this run) was 1.357 mV at sf_cold, 1.037 at fs_cold, 0.977 at
ff_cold, -1.442 at ff_hot_low, 0.612 at ss_hot_high, -1.096 at ff_hot_rc_high and 1.934 mV at
ss_cold_rc_low, against 2 mV.

===========  ====  =======  =======  =======  ==========  ===========  ==============  ==============
Row          Unit  sf_cold  fs_cold  ff_cold  ff_hot_low  ss_hot_high  ff_hot_rc_high  ss_cold_rc_low
===========  ====  =======  =======  =======  ==========  ===========  ==============  ==============
settle       ns    355.0    373.3    328.8    352.3       325.3        441.0           268.3
gain               3.998    3.999    3.991    3.995       3.998        4.006           3.988
wake         ns    845.0    863.9    811.5    827.4       798.8        927.0           756.5
idd_pd       nA    1.068    1.184    1.798    6.06        2.509        8.98            1.159
pm_amp       deg   88.50    91.33    87.71    87.84       87.72        88.37           90.66
pm_reset     deg   73.87    64.29    73.50    70.85       72.36        75.64           71.65
vos_sys      mV    0.094    0.0554   0.0356   0.0523      0.035        0.0313          0.0687
ref_startup  uA    8.086    8.086    8.649    10.65       11.83        9.642           10.11
noise        uV    237.8    236.9    241.2    300.6       303.6        289.0           248.9
gm_amp       dB    27.02    23.37    24.72    26.08       24.54        25.52           23.33
gm_reset     dB    15.21    18.28    16.29    17.15       16.31        17.73           14.25
===========  ====  =======  =======  =======  ==========  ===========  ==============  ==============

``signoff run crossings/mismatch.toml`` at commit 46405d8 ended in SIGNOFF PASS. The worst of the 30 samples at ss_cold,
against 472.4 ns of settling and 990.4 ns of wake without mismatch:

========  ====  ======  ================  =======
Row       Unit  Worst   Range             Limit
========  ====  ======  ================  =======
settle    ns    548.6   404.8 to 548.6    <= 1000
wake      ns    1398.6  902.8 to 1398.6   <= 2000
pm_amp    deg   90.04   90.04 to 93.01    >= 55
pm_reset  deg   73.12   73.12 to 81.43    >= 45
gm_amp    dB    21.93   21.93 to 26.58    >= 10
gm_reset  dB    13.16   13.16 to 17.53    >= 10
========  ====  ======  ================  =======

17 of the 30 samples woke in more than 1 us. In the slowest (sample 12) the wake after the drift to
vssa took 1398.6 ns against 1069.1 ns after the drift to vdda, so its reset phase was not settled
when phi1e opened.

Op-amp and reference extracted
------------------------------

Superseded by the section above, and kept for the record. ``make crossings`` at commit f497e04,
with the op-amp and the reference from their extracted layouts and the route estimates of the top level, ended in SIGNOFF PASS. Every row holds at every
crossing. The stretch noise row is over 300 uV at ff_hot_low and ss_hot_high.

===========  ====  =======  =======  =======  ==========  ===========  ==============  ==============
Row          Unit  sf_cold  fs_cold  ff_cold  ff_hot_low  ss_hot_high  ff_hot_rc_high  ss_cold_rc_low
===========  ====  =======  =======  =======  ==========  ===========  ==============  ==============
settle       ns    354.0    371.6    328.3    345.2       319.2        431.4           267.1
gain               3.996    3.998    4.006    3.995       3.998        3.998           3.998
wake         ns    1061.8   1081.3   1032.2   1052.8      1023.6       1137.1          979.1
idd_pd       nA    0.5489   0.6336   0.6723   1.771       1.517        1.944           0.6147
pm_amp       deg   88.69    91.23    87.93    88.05       87.97        88.57           90.57
pm_reset     deg   74.57    65.08    74.43    71.80       73.28        76.61           71.96
vos_sys      mV    0.094    0.0554   0.0356   0.0524      0.0351       0.0314          0.0687
ref_startup  uA    8.086    8.086    8.649    10.65       11.83        9.642           10.11
noise        uV    238.7    238.3    242.0    301.8       305.1        290.0           250.7
gm_amp       dB    26.77    23.35    24.56    25.91       24.44        25.35           23.30
gm_reset     dB    14.97    17.87    16.03    16.87       16.00        17.44           13.99
===========  ====  =======  =======  =======  ==========  ===========  ==============  ==============

``make mismatch`` at commit f497e04 (extracted cells) ended in SIGNOFF PASS. The worst of the 30
samples at ss_cold, against 469.7 ns of settling and 1185.5 ns of wake without mismatch:

========  ====  ======  ================  =======
Row       Unit  Worst   Range             Limit
========  ====  ======  ================  =======
settle    ns    575.7   388.7 to 575.7    <= 1000
wake      ns    1295.0  1099.0 to 1295.0  <= 2000
pm_amp    deg   89.69   89.69 to 92.75    >= 55
pm_reset  deg   73.43   73.43 to 81.73    >= 45
gm_amp    dB    22.06   22.06 to 26.82    >= 10
gm_reset  dB    12.98   12.98 to 17.26    >= 10
========  ====  ======  ================  =======

Schematic, before the layout
----------------------------

Superseded, and kept for the record.
``signoff run crossings/crossings.toml`` at commit 211421c, every cell from its schematic, ended in
SIGNOFF PASS. Every row holds at every crossing. The stretch noise row is over 300 uV at ff_hot_low
and ss_hot_high, as it is at ff_hot.

===========  ====  =======  =======  =======  ==========  ===========  ==============  ==============
Row          Unit  sf_cold  fs_cold  ff_cold  ff_hot_low  ss_hot_high  ff_hot_rc_high  ss_cold_rc_low
===========  ====  =======  =======  =======  ==========  ===========  ==============  ==============
settle       ns    351.3    343.7    319.5    335.0       299.9        419.7           250.3
gain               3.996    3.998    3.995    3.995       3.994        3.998           3.998
wake         ns    1060.4   1053.7   1024.1   1043.2      1003.5       1125.4          962.8
idd_pd       nA    0.2248   0.2419   0.3131   1.233       0.8899       1.373           0.2371
pm_amp       deg   88.70    91.91    88.01    88.18       88.24        88.72           91.08
pm_reset     deg   74.09    66.03    74.11    71.64       73.78        76.56           72.72
vos_sys      mV    0.0788   0.0624   0.0341   0.05        0.0367       0.0297          0.0713
ref_startup  uA    7.843    8.239    8.525    10.52       11.94        9.551           10.18
noise        uV    243.3    242.9    246.7    308.0       311.5        295.4           255.9
gm_amp       dB    29.23    24.36    25.67    27.47       25.49        26.40           24.63
gm_reset     dB    15.68    17.95    16.69    17.50       16.34        18.10           14.17
===========  ====  =======  =======  =======  ==========  ===========  ==============  ==============

At sf_cold, 1.62 V and 1.3 V out, a scratch operating point of the first cut gave Vds1 of 0.133 V
against the 0.15 V headroom budget. The run above shows no row that moves there: settling, gain and
the wake at sf_cold lie between their tt and ss_cold figures.

``signoff run crossings/mismatch.toml`` at commit 211421c (schematic) ended in SIGNOFF PASS. The
worst of the 30 samples at ss_cold:

========  ====  ======  ================  =======
Row       Unit  Worst   Range             Limit
========  ====  ======  ================  =======
settle    ns    549.8   358.4 to 549.8    <= 1000
wake      ns    1268.8  1070.1 to 1268.8  <= 2000
pm_amp    deg   90.40   90.40 to 93.45    >= 55
pm_reset  deg   73.86   73.86 to 83.31    >= 45
gm_amp    dB    23.19   23.19 to 28.05    >= 10
gm_reset  dB    12.97   12.97 to 17.74    >= 10
========  ====  ======  ================  =======

Wake with the sequencer
-----------------------

Superseded by the section on the whole drawn stage, whose wake testbench holds the sequencer too.
The wake testbench was rerun once the sequencer drove it through d_cosim (ready 460 ns after pd
falls), at the crossings and with 30 mismatch samples at ss_cold, together with the model
testbench at the crossings. These are ``signoff sim`` runs at commit e9ca754 with the extracted
op-amp and reference, outside CI. The model testbench at sf_cold is from a second run after the
fix recorded in ``doc/failures.rst`` (the precharge operating point).

==============  =============  ===============
Crossing        wake (ns)      model wake error
==============  =============  ===============
sf_cold         843.0          3.54 %
fs_cold         860.9          1.27 %
ff_cold         810.9          2.67 %
ff_hot_low      833.0          2.98 %
ss_hot_high     803.4          2.82 %
ff_hot_rc_high  929.6          1.53 %
ss_cold_rc_low  754.3          0.23 %
==============  =============  ===============

At ss_cold the 30 mismatch samples woke in 870.6 to 1164.6 ns (limit 2000 ns), 7 of them over the
aim of 1 us. In the slowest the drift to vssa cost 102 ns more than the drift to vdda, against at
most 53 ns in the others, so the reset phase was not quite settled when phi1e opened.
