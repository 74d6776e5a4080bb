.. ----------------------------------------------------------------------
.. ci.rst    measured CI time of make check
.. ----------------------------------------------------------------------

CI time budget
==============

1 Measured steps
----------------

``make check`` runs on a clean clone made beside the project, with an empty HOME, as ``.ci/run`` does. The steps were timed one by one with ``/usr/bin/time`` on the 8-core machine of this session, at commit d16d746, and the whole ``.ci/run`` was timed again restricted to two cores with ``taskset -c 0,1``. Table 1 gives the figures and replaces the first budget of the architecture wherever a step exists.

Table 1. Measured time of each step.

======================================  ===========  ===============================================
Step                                    Time (s)     Command
======================================  ===========  ===============================================
Python environment                      8.0          ``make setup``
Build of five primitive cases           2.6          ``make build``
pytest, 57 cases                        11.0         ``make test``
signoff SKY130 (DRC, LVS, PEX, spec)    5.5          ``signoff run signoff/csa_sky130.toml``
Whole ``.ci/run``, two cores            29.6         ``taskset -c 0,1 bash .ci/run``
======================================  ===========  ===============================================

The build of the input pair alone, from ``make bench`` at the same commit, takes 0.52 s from a cold device cache and 0.09 s from a warm one.

2 Steps not measured yet
------------------------

No bench, mismatch sample set or planted fault exists yet, so the signoff run simulates nothing, and the SG13G2 configuration is not built. Their rows of the first budget (about 40 minutes for both signoff runs) still stand, and each gets a measured row here when it is built.
