"""Design and measurement code of the korladder setpoint DAC."""
