# a hand-made record for the tests: ratio 1.25, its interval 1.0 to 1.5
corner = "tt"
out_rises = 48
sigma_pred_fs = 400
sigma_meas_fs = 500
ratio = 1.25
ratio_95 = [1.0, 1.5]
