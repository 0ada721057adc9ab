* test card, split over a continuation line
.model snr_tt snr_estimator_model (gx=3000 kq = 2.86e-7
+ kd=22.2u fd=70k xd=6m y_offset=-1.5m)
