# ----------------------------------------------------------------------------
# setup.py  Install the Python packages the project imports
# ----------------------------------------------------------------------------
import importlib.util
import pathlib
import subprocess
import sys

PACKAGES = {"numpy": "numpy", "scipy": "scipy", "matplotlib": "matplotlib", "pytest": "pytest",
            "cocotb": "cocotb"}


def main():
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/python")
    target.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(target.resolve()))
    wanted = [package for module, package in PACKAGES.items()
              if importlib.util.find_spec(module) is None]
    if wanted:
        subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
                        "--target", str(target), *wanted], check=True)
    importlib.invalidate_caches()
    for module in PACKAGES:
        if importlib.util.find_spec(module) is None:
            sys.exit(f"setup: {module} could not be installed")
    print(f"setup: {', '.join(PACKAGES)} importable")


if __name__ == "__main__":
    main()
