# Two layout builds at once broke each other

The first CI run with the tail-mirror fault failed that fault's build: "No such file or directory: '/tmp/via_stack_code_pre.py'". signoff builds the two planted layout faults (the sink coupling capacitor on VIN and the tail mirror) at the same time, and both run layout/loopcore.py. While the kit's PCell library loads, it writes each preprocessed PCell module to a fixed name in the temp folder, imports it and deletes it. The second build deleted the first one's file, or the other way round.

layout/loopcore.py now points Python's temp folder at a private folder while the library loads, and removes it afterwards. Two builds started together both wrote build/gds/loopcore.gds (273.8 x 168.7 um).
