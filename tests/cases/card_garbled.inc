* test card with a garbled parameter
.model snr_tt snr_estimator_model gx=3000 kq=2.86e-7x
