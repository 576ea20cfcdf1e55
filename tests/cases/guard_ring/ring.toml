# signoff's drc of the GuardRing and BiasTrack PCells on the test block GR_TEST, which
# tests/test_guard_ring.py draws into a folder of its own and names with -D gds=PATH
kind = "analog"
kit = "ihp-sg13g2"
name = "guard_ring"

[vars]
gds = "build/guard_ring/GR_TEST.gds"     # no file of this name is made: a run without -D fails

[[cell]]
name = "GR_TEST"
row = false
layout = "$gds"
