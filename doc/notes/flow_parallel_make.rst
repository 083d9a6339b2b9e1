Flow under make -j
==================

Cause. ``make test`` starts both sign-offs with ``make -j2``, and the jobserver
reaches the flow bench's ``make flow`` through signoff's environment. The
kit's flow makefile then ran its floorplan steps in parallel and stopped with
"No rule to make target ... 2_1_floorplan.sdc". In the first sign-off run of
``.ci/run`` every flow row was left without a value, while ``make flow-bench``
by hand, without ``-j``, had passed.

Fix. ``flow/flow.mk`` calls the flow's makefile with ``-j1``. Its steps still
use NUM_CORES threads each, and ``make -j2 flow-bench`` passes in 31 s.
