"""The tester's trim procedure for rx_frontend: the search (search.py), the
ngspice pipe session (session.py) and the circuit's deck (frontend.py);
`python3 -m trim` runs it as the sign-off command bench `trim`."""
