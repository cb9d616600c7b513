# Model: spread of the radix estimate over noise seeds, outside CI

CALIBRATION_NOISE_OUT := build/calibration_noise

.PHONY: calibration-noise

# The block simulations of two ss_hot samples (signoff runs no fewer) give the
# noise estimate and the stage, and 200 seeds of 16-pair calibration run on each.
calibration-noise:
	$(SIGNOFF) sim signoff/adc.toml model --corner ss_hot --samples 2 -j 2 --out $(CALIBRATION_NOISE_OUT)
	$(PYTHON) -m model.calibration_noise $(CALIBRATION_NOISE_OUT)/spec/model/ss_hot_sample_*/parameters.json
