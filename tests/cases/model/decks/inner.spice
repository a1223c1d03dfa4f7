* inner
.model dac_fit argbiasdac_model
