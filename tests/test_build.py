from types import SimpleNamespace

import pytest

from uptide import cells
from uptide.build import build
from uptide.router import RoutingError


def recipe(**changes):
    real = cells.recipe("uptide_dfe_1")
    values = {name: getattr(real, name) for name in dir(real) if name.isupper()}
    values.update(changes)
    return SimpleNamespace(**values)


def test_tracks_for_a_net_without_terminals_fail():
    with pytest.raises(RoutingError, match="gives tracks to nonet, which has no terminals"):
        build("uptide_dfe_1", recipe=recipe(TRACKS={"nonet": [0]}))


@pytest.mark.parametrize("index", [-1, 6])
def test_track_outside_the_channel_fails(index):
    with pytest.raises(RoutingError, match="gives b1 a track outside the 6 of the channel"):
        build("uptide_dfe_1", recipe=recipe(TRACKS={"b1": [index]}))
