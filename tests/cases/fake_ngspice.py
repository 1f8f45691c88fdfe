"""A stand-in for `ngspice -p` in the trim session's tests: it reads commands
from stdin and answers as ngspice's pipe mode does, but each `op` and `print`
answers as the mode (first argument) says:
  good        every print gives "NAME = 1.500000e+00"
  garbled     print gives "NAME = 1.5.3x"
  nan         print gives "NAME = nan"
  missing     print gives nothing
  twice       print gives two values
  dies        ngspice ends at the first op, with no answer
  opfail      op gives ngspice's messages of a failed operating point
  optran      op falls back to a transient operating point that succeeds
  gmin_ok     op needs gmin stepping, which completes
  gmin_failed op's gmin stepping fails and nothing completes
  badparam    alterparam reports an unknown parameter
  exit3       quit ends with status 3
"""
import sys

mode = sys.argv[1]
n = 0
for line in sys.stdin:
    n += 1
    cmd = line.strip()
    print(f"ngspice {n} -> {cmd}", flush=True)
    word = cmd.split(" ")[0]
    if word == "echo":
        print(cmd[5:], flush=True)
    elif word == "quit":
        sys.exit(3 if mode == "exit3" else 0)
    elif word == "op":
        if mode == "dies":
            sys.exit(1)
        print("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000")
        if mode == "opfail":
            print("Warning: source stepping failed\nNote: Transient op started\n"
                  "Error: Transient op failed, timestep too small\n"
                  "doAnalyses: OP:  Timestep too small; trouble with node \"b\"\n"
                  "op simulation(s) aborted")
        elif mode == "optran":
            print("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
                  "Warning: source stepping failed\nNote: Transient op started\n"
                  "Note: Transient op finished successfully")
        elif mode == "gmin_ok":
            print("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed")
        elif mode == "gmin_failed":
            print("Warning: Dynamic gmin stepping failed")
        print("No. of Data Rows : 1", flush=True)
    elif word == "alterparam" and mode == "badparam":
        print("Error: parameter 'x' not found,\n   command 'alterparam' skipped", flush=True)
    elif word == "print":
        name = cmd.split(" ")[1]
        if mode == "garbled":
            print(f"{name} = 1.5.3x")
        elif mode == "nan":
            print(f"{name} = nan")
        elif mode == "twice":
            print(f"{name} = 1.5\n{name} = 2.5")
        elif mode != "missing":
            print(f"{name} = 1.500000e+00")
        sys.stdout.flush()
