"""Studies and the project's own benches."""

import os


def command_arguments(parser, out):
    """--netlist, --header and --out of a signoff command bench, from $SIGNOFF_NETLIST, $SIGNOFF_HEADER and
    $SIGNOFF_DIR when signoff runs it, with out as the folder otherwise."""
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="default: $SIGNOFF_NETLIST")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="default: $SIGNOFF_HEADER")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", out), help="run folder (default: $SIGNOFF_DIR)")
