"""The power-up nodesets of the AC and noise benches follow the node list that fills them."""
import os
import re

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def joined(path):
    """The deck with its included bench files in place and continuation lines folded."""
    folder = os.path.dirname(path)

    def include(match):
        included = os.path.join(folder, match.group(1))
        return open(included).read() if os.path.exists(included) else match.group(0)

    text = re.sub(r"^\.include (\S+)$", include, open(path).read(), flags=re.M)
    return re.sub(r"\n\+", " ", text)


@pytest.mark.parametrize("bench", ["loop", "psrr", "noise"])
def test_nodesets_follow_the_node_list(bench):
    text = joined(os.path.join(ROOT, "benches", f"{bench}.sp"))
    listed = re.search(r"^\s*set nodes = \((.*?)\)", text, re.M).group(1).split()
    nodesets = re.findall(r"v\(([^)]+)\)=\{ns(\d+)\}", text)
    assert [int(index) for _, index in nodesets] == list(range(1, len(listed) + 1))
    assert [node for node, _ in nodesets] == listed
    declared = re.search(r"^\.param (ns1=.*)$", text, re.M).group(1).split()
    assert declared == [f"ns{index}=0" for index in range(1, len(listed) + 1)]
