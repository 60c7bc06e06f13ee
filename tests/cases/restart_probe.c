/* ===========================================================================
 * restart_probe.c  stand-in kit and driver for the restart library
 * ===========================================================================
 *
 * Built twice by tests/test_restart.py: with -DPROBE_KIT as a stand-in for
 * the kit's psp103.osdi, whose instances map the nodes that the driver
 * gives them and whose entries do nothing, and without it as the driver,
 * which loads the restart library, calls its wrapped entries as ngspice
 * would, and prints prev_solve after the restore, one node a line.
 */

#include <math.h>
#include <stdint.h>
#include <stdio.h>
#include <string.h>

#include "osdi.h"

#define DESCRIPTOR_SIZE OSDI04_DESCRIPTOR_BYTES

#ifdef PROBE_KIT
/* ---------------------------------------------------------------------------
 * Stand-in kit: two terminals, node mapping at the start of the instance
 * ------------------------------------------------------------------------- */
static void setup_model(void *handle, void *model, SimParas *paras, InitInfo *info)
{
    (void)handle; (void)model; (void)paras; (void)info;
}

static uint32_t eval(void *handle, void *inst, void *model, SimInfo *info)
{
    (void)handle; (void)inst; (void)model; (void)info;
    return 0;
}

static void load_spice_rhs_tran(void *inst, void *model, double *dst,
                                double *prev_solve, double alpha)
{
    (void)inst; (void)model; (void)dst; (void)prev_solve; (void)alpha;
}

uint32_t OSDI_VERSION_MAJOR = 0;
uint32_t OSDI_VERSION_MINOR = 4;
uint32_t OSDI_NUM_DESCRIPTORS = 1;
uint32_t OSDI_DESCRIPTOR_SIZE = DESCRIPTOR_SIZE;
uint32_t OSDI_NATURES_LEN = 0;
uint32_t OSDI_DISCIPLINES_LEN = 0;
uint32_t OSDI_ATTRIBUTES_LEN = 0;
unsigned char OSDI_NATURES[1];
unsigned char OSDI_DISCIPLINES[1];
unsigned char OSDI_ATTRIBUTES[1];
void *osdi_log;

union {
    Descriptor descriptor;
    unsigned char bytes[DESCRIPTOR_SIZE];
} OSDI_DESCRIPTORS = {.descriptor = {
    .name = "PSP103VA",
    .num_nodes = 2,
    .num_terminals = 2,
    .node_mapping_offset = 0,
    .instance_size = 2 * sizeof(uint32_t),
    .setup_model = setup_model,
    .eval = eval,
    .load_spice_rhs_tran = load_spice_rhs_tran,
}};

#else
/* ---------------------------------------------------------------------------
 * Driver
 * ------------------------------------------------------------------------- */
#include <dlfcn.h>

#define NODES 10

static Descriptor *library;
static double solve[NODES];
static double rhs[NODES];
static uint32_t low[2] = {1, 2};    /* instances seen first map low nodes */
static uint32_t high[2] = {3, 9};   /* the largest node of the circuit */

static void pass(double time, uint32_t **instances, int count)
{
    SimInfo info = {.abstime = time, .prev_solve = solve,
                    .flags = ANALYSIS_TRAN | CALC_REACT_RESIDUAL};
    for (int i = 0; i < count; i++) {
        library->eval(NULL, instances[i], NULL, &info);
        library->load_spice_rhs_tran(instances[i], NULL, rhs, solve, 1.0);
    }
}

/* The failed Newton iterate that a retry would start from */
static void fail_iterate(void)
{
    for (int i = 0; i < NODES; i++)
        solve[i] = NAN;
}

int main(int argc, char **argv)
{
    if (argc != 3) {
        fprintf(stderr, "usage: restart_probe LIBRARY CASE\n");
        return 2;
    }
    void *handle = dlopen(argv[1], RTLD_NOW | RTLD_LOCAL);
    if (!handle) {
        fprintf(stderr, "%s\n", dlerror());
        return 2;
    }
    library = dlsym(handle, "OSDI_DESCRIPTORS");
    if (!library) {
        fprintf(stderr, "%s has no OSDI_DESCRIPTORS\n", argv[1]);
        return 2;
    }
    for (int i = 0; i < NODES; i++)
        solve[i] = 0.25 * i;

    uint32_t *both[2] = {low, high};
    uint32_t *first[1] = {low};
    uint32_t *second[1] = {high};
    if (strcmp(argv[2], "rejected_first_step") == 0) {
        pass(2e-9, both, 2);
        fail_iterate();
        pass(1e-9, first, 1);
    } else if (strcmp(argv[2], "iteration_limit") == 0) {
        pass(2e-9, both, 2);
        fail_iterate();
        pass(2e-9, both, 2);
    } else if (strcmp(argv[2], "node_after_first_pass") == 0) {
        pass(2e-9, first, 1);
        fail_iterate();
        pass(2e-9, first, 1);
        pass(2e-9, second, 1);
        pass(1e-9, first, 1);
    } else {
        fprintf(stderr, "unknown case %s\n", argv[2]);
        return 2;
    }

    for (int i = 0; i < NODES; i++)
        printf("%.17g\n", solve[i]);
    return 0;
}
#endif
