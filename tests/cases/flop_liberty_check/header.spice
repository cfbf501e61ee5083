* Stand-in corner header for the flop Liberty check tests, which stop before any simulation
.param case_supply=1.8
