current_design pixel_counter

# CLOCK
# The period is set by the carry ripple at ss_cold, from PHI2 rising at the
# synchroniser through the count enable and the eight EN to CO arcs of the
# counter, to the setup of the overflow register's master latch as PHI1
# falls. On the block of the clean-clone CI run of 4527736, make block-carry
# gave it a least period of 4.18 ns, and 3.79 ns for the ripple from PHI2 at
# the first counter bit. The period is 5.0 ns, 20 % above.
set period 5.0
create_clock -name clock -period $period [get_ports CLK]

# Each phase is timed from CLK through its own NOR gate. The cross-coupling
# input of each gate only holds the phase low until the other has fallen, so
# it is cut, and the loop is broken in the same place every run.
set_disable_timing -from B -to Y [get_cells {phi1_gate phi2_gate}]

# The hit latch and the acknowledge hold are NOR pairs whose feedback arcs
# are cut for the same reason.
set_disable_timing -from B -to Y [get_cells {hit_set hold_set}]

# INPUTS AND OUTPUTS
# HIT is asynchronous to CLK. The hit latch takes it and the synchroniser
# samples the latch.
set_false_path -from [get_ports HIT]

# The block's own registers move as PHI2 rises and close as PHI1 falls, both
# at CLK falling, and a two-phase neighbour drives and takes the ports the
# same way. So the ports are timed from CLK falling, with a fifth of the
# period outside the block.
set io_delay [expr {0.2 * $period}]
set_input_delay $io_delay -clock clock -clock_fall [get_ports {RST SHUTTER SEL}]
set_output_delay $io_delay -clock clock -clock_fall [get_ports {Q[*] OVF PAR OUT}]
