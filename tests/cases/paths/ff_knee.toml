# dfxtp_1 F1 through a chain of inv_1 into nand2_1 A and dfxtp_1 F0 straight into B, the
# nand2's Y the capturing dfxtp_1's D: the slow launch sets the setup and the fast one the
# hold, and the capture delay puts that hold in the knee of the D fall contour
name = "ff_knee"
scheme = "flip-flops"
period = 1.0e-9
skew = 0.0
clock_slew = 1.0e-11
capture_delay = 2.0e-10

[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15 }
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", wire = 0.0 },
]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1" }

[[segments.side]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15 }
stage = 8
pin = "B"
