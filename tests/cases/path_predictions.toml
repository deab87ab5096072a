# Rough hand figures for trial runs of eptick verify paths until the calculator gives its own.
# They were worked on paper from our own earlier measurements, rounded: dfxtp_1 clock-to-Q
# about 160 ps (Q falling) and 185 ps (Q rising) into 3 fF, setup about 90 ps; dlxtp_1 clock-to-Q
# and D-to-Q about 200 ps, hold about -30 ps; inv_1 with 1 fF of wire 31 ps rising and 22 ps
# falling, nand2_1 about 35 ps. A flip-flop path's launching D (its slews and dfxtp_1's setups
# at them) and a chain's pushouts c are the exception. They are rounded from the CI library and
# its pushouts, because no paper figure stands in for them.

[[path]]
name = "ff_short"
# 160 + 31 rising, 185 + 22 falling; period 207 + 90 + 20 of skew; the contour pick is
# taken as 15 ps of setup traded for hold
arrivals = [{ rise = 1.91e-10, fall = 2.07e-10 }]
least_period = 3.17e-10
contour_period = 3.02e-10
launch_d = { slew = { rise = 2.8e-11, fall = 1.6e-11 }, setup = { rise = 4.5e-11, fall = 9.1e-11 } }

[[path]]
name = "ff_long"
# 6 x 35 + 6 x 26.5 of stages after 160 or 185 ps
arrivals = [{ rise = 5.54e-10, fall = 5.29e-10 }]
least_period = 6.64e-10
launch_d = { slew = { rise = 2.8e-11, fall = 1.6e-11 }, setup = { rise = 4.5e-11, fall = 9.1e-11 } }

[[path]]
name = "ff_chain"
# each segment 185 + 22 + 31 rising and 160 + 31 + 22 falling, with c about 13 ps (Q rise) and
# 8 ps (Q fall); D fall sets the period at 160 + 8 + 53 + 90 + 20 and comes at setup at every
# later flip-flop, while D rise has 15 ps to spare
arrivals = [{ rise = 2.38e-10, fall = 2.13e-10 }, { rise = 2.38e-10, fall = 2.13e-10 }, { rise = 2.38e-10, fall = 2.13e-10 }]
least_period = 3.31e-10
launch_d = { slew = { rise = 2.8e-11, fall = 1.5e-11 }, setup = { rise = 4.5e-11, fall = 9.0e-11 } }
clock_to_q = [
    { tcq0 = { rise = 1.85e-10, fall = 1.60e-10 }, pushout = { rise = 1.3e-11, fall = 8.0e-12 }, at_setup = { rise = false, fall = true } },
    { tcq0 = { rise = 1.85e-10, fall = 1.60e-10 }, pushout = { rise = 1.3e-11, fall = 8.0e-12 }, at_setup = { rise = false, fall = true } },
]

[[path]]
name = "pulsed"
# 200 + 4 x 26.5; the capture closes 150 ps after it opens, less 90 ps of setup
arrivals = [{ rise = 3.06e-10, fall = 3.06e-10 }]
least_period = 2.66e-10

[[path]]
name = "two_phase_loop"
# segment 0: 200 + 12 x 26.5 from phase 1 rising; segment 1: L2 opens on a D already there,
# 200 + 3 x 26.5 from phase 2 rising; least period 2 x 200 + 15 x 26.5; least nonoverlap
# -(200 + 3 x 22 + 30), a race through L2 and segment 1 into L1 before phase 1 closes
arrivals = [{ rise = 5.18e-10, fall = 5.18e-10 }, { rise = 2.80e-10, fall = 2.80e-10 }]
least_period = 7.98e-10
least_nonoverlap = -2.96e-10
