# the model's package and blocks in compile order
MODEL_FILES := model_parameters.sv bandgap.sv regulator.sv idac.sv ring.sv injpulse.sv sampler.sv \
	divider.sv outbuf.sv checks.sv ring_multiplier_model.sv
