"""Layout synthesiser and views of the qu_hv thick-oxide cell library."""
