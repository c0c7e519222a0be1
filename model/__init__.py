"""V_REF of the bandgap core over temperature, from the fitted laws of its devices."""
