* The cells of bench loop_start