.model other argbiasdac_model i0=1
