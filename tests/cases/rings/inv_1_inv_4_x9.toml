# inv_1 and inv_4 by turns, nine stages, so each inv_1 drives a large input and each inv_4 a small one; 2 fF of wire on every net
name = "inv_1_inv_4_x9"
stages = [
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 2.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_4", pin = "A", wire = 2.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 2.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_4", pin = "A", wire = 2.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 2.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_4", pin = "A", wire = 2.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 2.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_4", pin = "A", wire = 2.0e-15 },
    { cell = "sky130_fd_sc_hd__inv_1", pin = "A", wire = 2.0e-15 },
]
