import os
import sys

from measure import OPERATING_POINT, MeasureError, check_operating_point, read_point


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        check_operating_point(read_point(os.path.join(folder, "noise_op.txt"), list(OPERATING_POINT)))
        noise = read_point(os.path.join(folder, "noise_total.txt"), ["out_uvrms_total"])["out_uvrms_total"]
    except (MeasureError, KeyError) as error:
        print(f"noise: no figure: {error}", file=sys.stderr)
        return 1
    if not noise > 0:
        print(f"noise: no figure: integrated noise {noise} is not positive", file=sys.stderr)
        return 1
    print(f"out_uvrms = {noise:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
