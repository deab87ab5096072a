# The resume test's job: the tables and pin capacitance of one inverter
name = "resume"
seed = 130
pdk = "sky130A"
library = "sky130_fd_sc_hd"
corner = "tt_025C_1v80"
section = "tt"
cells = ["sky130_fd_sc_hd__inv_1"]
only = ["tables", "capacitance"]

# Large first slews and loads, where the tables are nearly bilinear, let the 3 by 3 start
# finish after a single further round. The table decks run one after another, and at least
# two of them have not started when the first entry reaches the cache.
[tables]
slews = 3
loads = 3
first_slew = 4.0e-10
first_load = 4.0e-14

# required by the job format, and unused here
[constraints]
clock_slews = [1.0e-11, 5.0e-10]
data_slews = [1.0e-11, 5.0e-10]
load = 2.0e-15
cap = 2

[capacitance]
slew = 5.0e-11

# a guard on the test's cost, cached decks included
[budget]
decks = 6
transients = 80
direct_transients = 0
