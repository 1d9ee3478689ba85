"""The upper swing bound is judged on the same measured figure as the lower one (one bench, two limits)."""


def postprocess(values: dict, conditions: dict) -> dict:
    return {"swing_diff_max_vpp": values["swing_diff_vpp"]}
