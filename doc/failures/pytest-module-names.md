# Two modules named figures broke the test suite

The model bench and the flow each had a module named figures.py, and each test file put its own folder on sys.path and imported `figures`. Each test file passed alone, but `python3 -m pytest tests`, which CI runs, failed 7 model tests with AttributeError, because the flow's module was already in sys.modules when the model's tests imported theirs. A failing pytest stops `make test` before any sign-off run.

Cause: Python caches a module by its bare name, so the second folder on sys.path is never read.

Fix: the model bench's module is model/model_figures.py. The whole suite passes (99 tests), and CI ran it whole on a clean clone.
