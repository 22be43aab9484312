# SLATO bench tools
