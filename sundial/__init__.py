"""sundial-sar: measurement and model code of the SAR ADC."""
