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

@@CROSSINGS

Mismatch
--------

@@MISMATCH
