# The stage repairs antennas on the global routes as they stand. The detailed routes then broke
# the rule on a few more nets, and the router's own repair took another three minutes of
# routing, so the nets are repaired here with a margin of 50% on the ratio.
repair_antennas -ratio_margin 50 -iterations 5
check_placement -verbose
