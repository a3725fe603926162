import pytest

from mallard import cores


@pytest.fixture(autouse=True)
def machine_free(request, monkeypatch):
    """ngspice runs of the tests start at once, however busy the machine is; test_cores tests the waiting itself."""
    if request.module.__name__ != "test_cores":
        monkeypatch.setattr(cores, "busy", lambda proc=None: 0)
