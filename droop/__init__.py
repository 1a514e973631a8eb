"""reckon-droop design scripts."""
