#include <dlfcn.h>
#include <stdio.h>
#include <stdlib.h>
#include <unistd.h>

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

/* ivlng starts one Icarus simulation per process, and d_cosim sets its model up
 * again at every analysis. This bridge stands in for it until the model's vvp
 * file exists: it reports the wrapper's ports and never changes an output, so
 * the tuning search's ac analyses see the enables low and leave Icarus unused
 * for the transient. */

/* ports of wake_sequencer_logic, or of wake_sequencer_dual_logic built with -DDUAL */
#ifdef DUAL
enum { Inputs = 3, Outputs = 8 };
#else
enum { Inputs = 2, Outputs = 4 };
#endif

static void idle_step(struct co_info *info)
{
    (void)info;
}

static void idle_input(struct co_info *info, unsigned int bit, Digital_t *value)
{
    (void)info;
    (void)bit;
    (void)value;
}

static void idle_cleanup(struct co_info *info)
{
    (void)info;
}

void Cosim_setup(struct co_info *info)
{
    void *icarus;
    void (*setup)(struct co_info *);

    if (info->sim_argc < 1 || access(info->sim_argv[0], R_OK) != 0) {
        info->in_count = Inputs;
        info->out_count = Outputs;
        info->inout_count = 0;
        info->cleanup = idle_cleanup;
        info->step = idle_step;
        info->in_fn = idle_input;
        info->method = Normal;
        return;
    }

    icarus = info->dlopen_fn("ivlng");
    if (!icarus) {
        fprintf(stderr, "sequencer_bridge: ivlng can't be loaded\n");
        abort();
    }
    setup = (void (*)(struct co_info *))dlsym(icarus, "Cosim_setup");
    if (!setup) {
        fprintf(stderr, "sequencer_bridge: ivlng has no Cosim_setup\n");
        abort();
    }
    setup(info);
}
