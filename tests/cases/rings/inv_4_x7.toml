# Seven inv_4 stages with 4 fF of wire on every net
name = "inv_4_x7"
stages = [
    { cell = "sky130_fd_sc_hd__inv_4", pin = "A", wire = 4.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_4", pin = "A", wire = 4.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_4", pin = "A", wire = 4.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_4", pin = "A", wire = 4.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_4", pin = "A", wire = 4.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_4", pin = "A", wire = 4.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_4", pin = "A", wire = 4.0e-15 },
]
