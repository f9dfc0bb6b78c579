New cell missing from the sign-off cell lists
=============================================

The pump's replica amplifier was added as a new leaf cell (cp_amp). ``make netlist`` built
it, and the standalone benches found it, because they read every built cell. signoff hands
each bench only the cells listed in the configuration, so in the clean-clone CI run the
loop, model and capacitance benches stopped with "unknown subckt cp_amp" at every corner.
The cell is now in the library list and in the cell list of every bench that holds the
pump. A new cell is checked with ``signoff sim signoff/ringclock.toml capacitance`` before a
CI run, since that bench reads every block.
