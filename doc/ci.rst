.. ----------------------------------------------------------------------
.. ci.rst    measured CI time of make check
.. ----------------------------------------------------------------------

CI time budget
==============

1 Measured steps
----------------

``make check`` runs on a clean clone made beside the project, with an empty HOME, as ``.ci/run`` does. Every step was timed with ``/usr/bin/time`` under ``taskset -c 0,1``, so on two cores, at commit 490b4b8. The build of each kit started from an empty device cache, so it includes the Magic runs. Table 1 gives the figures and replaces the first budget of the architecture wherever a step exists.

Table 1. Measured time of each step, two cores.

==========================================  ===========  ====================================================
Step                                        Time (s)     Command
==========================================  ===========  ====================================================
Python environment                          7.1          ``make setup``
Build of 14 SKY130 primitive cases          5.6          ``make build/sky130/CASE.gds`` for every case
Build of 14 SG13G2 primitive cases          5.1          ``make build/sg13g2/CASE.gds`` for every case
pytest, 179 cases on both kits              31.7         ``make test``
signoff SKY130 (DRC, LVS, PEX, spec)        6.6          ``signoff run signoff/csa_sky130.toml``
signoff SG13G2 (DRC, LVS, PEX, spec)        10.3         ``signoff run signoff/csa_sg13g2.toml``
Whole ``.ci/run``                           70.0         ``taskset -c 0,1 bash .ci/run``
==========================================  ===========  ====================================================

The build of the SKY130 input pair alone, from ``make bench`` at commit d16d746, takes 0.52 s from a cold device cache and 0.09 s from a warm one.

2 Steps not measured yet
------------------------

No bench, mismatch sample set or planted fault exists yet, so neither signoff run simulates anything. Their rows of the first budget (about 40 minutes for both signoff runs) still stand, and each gets a measured row here when it is built.
