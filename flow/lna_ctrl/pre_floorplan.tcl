# Clock hold kept as instantiated

# The timing repair would take the delay cell in front of the clock hold
# for a spare buffer and remove it, so its nets stay as they are.
set_dont_touch [get_nets {hold_early_n hold_n}]
