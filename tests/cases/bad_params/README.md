Each file here is a cell whose parameters the generators must refuse. `tests/test_params.py` lists the message that each one must give.
