"""Liberty characterisation of the row cells."""
