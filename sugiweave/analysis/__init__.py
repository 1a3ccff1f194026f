# Only this package imports sympy and numpy. The cells must not import them.
