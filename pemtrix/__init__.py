"""Scripts, measurements and benches of the Pemtrix ADC."""
