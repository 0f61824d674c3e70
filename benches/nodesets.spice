* Operating-point hints for the supply core
