# dfxtp_1, ten inv_1 to dlxtp_1 on phase 2, two inv_1 to dfxtp_1 on the next phase 1 edge.
# The latch borrows, so its D-to-Q comes out of the flip-flop's half of the period, and the
# flip-flop's setup sets the least period.
name = "mixed_phase2"
scheme = "mixed"
period = 1.0e-9
skew = 0.0
clock_slew = 1.0e-11
nonoverlap = 5.0e-11

[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15, phase = 1 }
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dlxtp_1", phase = 2 }

[[segments]]
launch = { cell = "sky130_fd_sc_hd__dlxtp_1", wire = 1.0e-15, phase = 2 }
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1", phase = 1 }
