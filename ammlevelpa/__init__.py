"""ammlevelpa: 16.8 GHz seven-level transmit driver on IHP SG13G2; bench measurements in measure."""
