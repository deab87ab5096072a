# dfxtp_1, 24 inv_1 to dlxtp_1 on phase 1, one inv_1 to dlxtp_1 on phase 2, one inv_1 to
# dfxtp_1, as the die's register pipeline feeds its latch section and takes from it. The
# phase 1 latch opens a period after the flip-flop's edge and its D comes after that, so it
# borrows, and its bound sets the least period.
name = "mixed_section"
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
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dlxtp_1", phase = 1 }

[[segments]]
launch = { cell = "sky130_fd_sc_hd__dlxtp_1", wire = 1.0e-15, phase = 1 }
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dlxtp_1", phase = 2 }

[[segments]]
launch = { cell = "sky130_fd_sc_hd__dlxtp_1", wire = 1.0e-15, phase = 2 }
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1", phase = 1 }
