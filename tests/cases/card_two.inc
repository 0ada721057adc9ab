* test card file with two cards
.model snr_tt snr_estimator_model gx=3000
.model snr_ss snr_estimator_model gx=3500
