# dfxtp_1 to dfxtp_1 through six nand2_1 (B tied high) and six inv_1: setup-critical
name = "ff_long"
scheme = "flip-flops"
period = 7.5e-10
skew = 2.0e-11
clock_slew = 1.0e-11

[[segments]]
launch = { cell = "sky130_fd_sc_hd__dfxtp_1", wire = 1.0e-15 }
stages = [
    { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", ties = { B = true }, wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", ties = { B = true }, wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", ties = { B = true }, wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", ties = { B = true }, wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", ties = { B = true }, wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__nand2_1", pin = "A", ties = { B = true }, wire = 1.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 1.0e-15 },
]
capture = { cell = "sky130_fd_sc_hd__dfxtp_1" }
