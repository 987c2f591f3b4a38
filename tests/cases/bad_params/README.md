Each file here is a cell whose parameters the generators must refuse. `tests/refused.py` lists the message that each one must give. A placement that is refused ends its message with the changes of `fingers` or `pattern` that would build, and `tests/test_plan.py` plans each of them.
