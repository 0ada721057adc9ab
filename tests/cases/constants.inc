* test constants
.param k_fit = 3.2e-6
.param full_scale = 0.4
