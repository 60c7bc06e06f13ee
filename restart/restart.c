/* ===========================================================================
 * restart.c  restart library around a compiled model of the kit
 * ===========================================================================
 *
 * ngspice loads this library with `osdi` in place of the kit's psp103.osdi.
 * It opens the kit's library unchanged (path in $FENLAND_KIT_OSDI), copies
 * its tables, and wraps two entries of its one descriptor:
 *
 *   eval                 On the first evaluation of a new time-step attempt
 *                        it keeps a copy of prev_solve when time has moved
 *                        forward (the previous attempt was accepted) and
 *                        writes that copy back when time has gone back (the
 *                        previous attempt was rejected).
 *   load_spice_rhs_tran  After the last load of each iteration from
 *                        $FENLAND_RESTART_ITER on, it writes the copy back,
 *                        so that when ngspice gives up on the attempt it
 *                        keeps the accepted point, not the failed iterate,
 *                        as the start of the retry.
 *
 * Without it, ngspice retries a rejected step of the OSDI MOS devices and of
 * the linear capacitors from the last failed Newton iterate, which gives NaN,
 * so one Newton failure ends a whole-circuit transient (design notes,
 * "Stopped whole-circuit transients"). The model equations are not touched:
 * a run with no rejected step is bit-identical with and without the library.
 *
 * The same source is built once for each compiled model of the kit that the
 * whole-circuit decks load: psp103.osdi (the sg13_lv MOS) by default, and
 * r3_cmc.osdi (the rppd resistors) with KIT_NAME, KIT_FILE, KIT_ENV and
 * KIT_TAG set by the Makefile. Each copy keeps the nodes that its own
 * instances map, the resistors' internal nodes among them, which are
 * numbered after every MOS node. An instance that maps a higher node than
 * any before it during the first pass of an attempt adds those nodes to the
 * copy from the same accepted point, so the copy covers every node from the
 * first time step, and a restore from a copy shorter than the nodes mapped
 * stops the run.
 *
 * setup_model is wrapped only to pass ngspice's log callback on to the kit's
 * library. The counts of restores are printed to stderr at exit, and with
 * $FENLAND_RESTART_DEBUG set each rejected attempt is printed too. The state
 * below is shared by all instances, so ngspice must run on one thread
 * (set num_threads=1, as every deck of the project does).
 */

#include <dlfcn.h>
#include <stdint.h>
#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "osdi.h"

#ifndef KIT_NAME
#define KIT_NAME "PSP103VA"
#define KIT_FILE "psp103.osdi"
#define KIT_ENV "FENLAND_KIT_OSDI"
#define KIT_TAG "restart"
#endif
#define KIT_MAJOR OSDI04_MAJOR
#define KIT_MINOR OSDI04_MINOR
#define KIT_DESCRIPTOR_SIZE OSDI04_DESCRIPTOR_BYTES
#define TABLE_BYTES 65536

/* ---------------------------------------------------------------------------
 * What ngspice reads from this library: the kit's tables, copied at load
 * ------------------------------------------------------------------------- */
uint32_t OSDI_VERSION_MAJOR;
uint32_t OSDI_VERSION_MINOR;
uint32_t OSDI_NUM_DESCRIPTORS;
uint32_t OSDI_DESCRIPTOR_SIZE;
uint32_t OSDI_NATURES_LEN;
uint32_t OSDI_DISCIPLINES_LEN;
uint32_t OSDI_ATTRIBUTES_LEN;
_Alignas(16) unsigned char OSDI_DESCRIPTORS[KIT_DESCRIPTOR_SIZE];
_Alignas(16) unsigned char OSDI_NATURES[TABLE_BYTES];
_Alignas(16) unsigned char OSDI_DISCIPLINES[TABLE_BYTES];
_Alignas(16) unsigned char OSDI_ATTRIBUTES[TABLE_BYTES];
void *osdi_log;                    /* set by ngspice, passed on to the kit */

/* ---------------------------------------------------------------------------
 * State of the wrapper
 * ------------------------------------------------------------------------- */
static Descriptor kit;             /* the kit's descriptor, unchanged */
static void **kit_log;             /* the kit's osdi_log */
static uint32_t restore_from = 101; /* iteration after which ngspice 45 gives up */

static double *kept;               /* prev_solve at the last accepted point */
static size_t kept_size;           /* entries allocated */
static size_t kept_length;         /* entries kept: largest mapped node + 1 */
static size_t node_count;          /* largest mapped node + 1 over instances */
static int have_kept;

static double attempt_time;        /* abstime of the current attempt */
static int in_attempt;
static void *attempt_inst;         /* instance that opened the attempt */
static int first_pass;             /* prev_solve is still the accepted point */
static void *first_inst;           /* first instance loaded in an iteration */
static void *last_inst;            /* last instance loaded in an iteration */
static void *previous_inst;
static uint32_t iteration;         /* iteration of the current attempt */

static int debug;
static unsigned long count_attempts, count_rejected, count_iteration;

static void fail(const char *what)
{
    fprintf(stderr, KIT_TAG ": %s\n", what);
    fflush(stderr);
    exit(1);
}

static void *symbol(void *handle, const char *name)
{
    void *address = dlsym(handle, name);
    if (!address) {
        char text[256];
        snprintf(text, sizeof text, "the kit's library has no %s", name);
        fail(text);
    }
    return address;
}

static void copy_table(void *handle, const char *name, const char *length_name,
                       size_t entry_size, unsigned char *table, uint32_t *length)
{
    *length = *(uint32_t *)symbol(handle, length_name);
    if ((size_t)*length * entry_size > TABLE_BYTES)
        fail("a table of the kit's library is larger than the copy");
    memcpy(table, symbol(handle, name), (size_t)*length * entry_size);
}

static void pass_log(void)
{
    *kit_log = osdi_log;
}

/* Largest node index that this instance maps, plus one. */
static void count_nodes(void *inst)
{
    const uint32_t *mapping = (const uint32_t *)((char *)inst + kit.node_mapping_offset);
    for (uint32_t i = 0; i < kit.num_nodes; i++)
        if ((size_t)mapping[i] + 1 > node_count)
            node_count = (size_t)mapping[i] + 1;
}

static void reserve(void)
{
    if (node_count > kept_size) {
        double *grown = realloc(kept, node_count * sizeof *kept);
        if (!grown)
            fail("out of memory");
        kept = grown;
        kept_size = node_count;
    }
}

static void keep(const double *solve)
{
    reserve();
    memcpy(kept, solve, node_count * sizeof *kept);
    kept_length = node_count;
    have_kept = 1;
}

/* Nodes first mapped after the copy was taken, from the same accepted point */
static void keep_new_nodes(const double *solve)
{
    reserve();
    memcpy(kept + kept_length, solve + kept_length,
           (node_count - kept_length) * sizeof *kept);
    kept_length = node_count;
}

static void put_back(double *solve)
{
    if (kept_length < node_count)
        fail("the kept solution is shorter than the nodes mapped, so it cannot be restored");
    memcpy(solve, kept, kept_length * sizeof *kept);
}

/* ---------------------------------------------------------------------------
 * Wrapped entries
 * ------------------------------------------------------------------------- */
static void setup_model(void *handle, void *model, SimParas *paras, InitInfo *info)
{
    pass_log();
    kit.setup_model(handle, model, paras, info);
}

static uint32_t eval(void *handle, void *inst, void *model, SimInfo *info)
{
    pass_log();
    size_t known = node_count;
    count_nodes(inst);
    int transient = (info->flags & ANALYSIS_TRAN) && (info->flags & CALC_REACT_RESIDUAL);
    if (!transient) {
        in_attempt = 0;
    } else if (!in_attempt || info->abstime != attempt_time) {
        if (in_attempt && info->abstime < attempt_time) {
            if (have_kept) {
                put_back(info->prev_solve);
                count_rejected++;
            }
            if (debug)
                fprintf(stderr, KIT_TAG ": attempt at %.6e rejected after %u iterations, retry at %.6e\n",
                        attempt_time, iteration, info->abstime);
            first_pass = 0;
        } else {
            keep(info->prev_solve);
            first_pass = 1;
        }
        in_attempt = 1;
        attempt_time = info->abstime;
        attempt_inst = inst;
        iteration = 0;
        previous_inst = NULL;
        count_attempts++;
    } else {
        /* prev_solve holds the accepted point until the instance that opened
         * the attempt is evaluated again, after the first solve */
        if (inst == attempt_inst)
            first_pass = 0;
        if (node_count > known && first_pass)
            keep_new_nodes(info->prev_solve);
    }
    return kit.eval(handle, inst, model, info);
}

static void load_spice_rhs_tran(void *inst, void *model, double *dst,
                                double *prev_solve, double alpha)
{
    kit.load_spice_rhs_tran(inst, model, dst, prev_solve, alpha);
    if (!in_attempt)
        return;
    if (!first_inst)
        first_inst = inst;
    if (inst == first_inst) {
        if (previous_inst)
            last_inst = previous_inst;
        iteration++;
    }
    previous_inst = inst;
    if (inst == last_inst && iteration >= restore_from && have_kept) {
        put_back(prev_solve);
        count_iteration++;
    }
}

/* ---------------------------------------------------------------------------
 * Load and unload
 * ------------------------------------------------------------------------- */
__attribute__((constructor)) static void load_kit(void)
{
    const char *path = getenv(KIT_ENV);
    if (!path || !*path)
        fail(KIT_ENV ", the path of the kit's " KIT_FILE ", is not set");
    const char *from = getenv("FENLAND_RESTART_ITER");
    if (from && *from) {
        char *end;
        unsigned long value = strtoul(from, &end, 10);
        if (*end || value < 1)
            fail("FENLAND_RESTART_ITER is not a whole number of at least 1");
        restore_from = (uint32_t)value;
    }

    debug = getenv("FENLAND_RESTART_DEBUG") != NULL;
    void *handle = dlopen(path, RTLD_NOW | RTLD_LOCAL);
    if (!handle) {
        fprintf(stderr, KIT_TAG ": cannot open %s: %s\n", path, dlerror());
        exit(1);
    }
    OSDI_VERSION_MAJOR = *(uint32_t *)symbol(handle, "OSDI_VERSION_MAJOR");
    OSDI_VERSION_MINOR = *(uint32_t *)symbol(handle, "OSDI_VERSION_MINOR");
    OSDI_NUM_DESCRIPTORS = *(uint32_t *)symbol(handle, "OSDI_NUM_DESCRIPTORS");
    OSDI_DESCRIPTOR_SIZE = *(uint32_t *)symbol(handle, "OSDI_DESCRIPTOR_SIZE");
    if (OSDI_VERSION_MAJOR != KIT_MAJOR || OSDI_VERSION_MINOR != KIT_MINOR ||
        OSDI_NUM_DESCRIPTORS != 1 || OSDI_DESCRIPTOR_SIZE != KIT_DESCRIPTOR_SIZE) {
        fprintf(stderr, KIT_TAG ": %s is OSDI %u.%u with %u descriptors of %u bytes; "
                "this library knows OSDI 0.4 with one of 360\n", path,
                OSDI_VERSION_MAJOR, OSDI_VERSION_MINOR, OSDI_NUM_DESCRIPTORS,
                OSDI_DESCRIPTOR_SIZE);
        exit(1);
    }
    memcpy(OSDI_DESCRIPTORS, symbol(handle, "OSDI_DESCRIPTORS"), KIT_DESCRIPTOR_SIZE);
    /* entry sizes: OsdiNature 32, OsdiDiscipline 40 (36 and padding), OsdiAttribute 24 bytes */
    copy_table(handle, "OSDI_NATURES", "OSDI_NATURES_LEN", 32, OSDI_NATURES, &OSDI_NATURES_LEN);
    copy_table(handle, "OSDI_DISCIPLINES", "OSDI_DISCIPLINES_LEN", 40, OSDI_DISCIPLINES,
               &OSDI_DISCIPLINES_LEN);
    copy_table(handle, "OSDI_ATTRIBUTES", "OSDI_ATTRIBUTES_LEN", 24, OSDI_ATTRIBUTES,
               &OSDI_ATTRIBUTES_LEN);
    kit_log = symbol(handle, "osdi_log");

    memcpy(&kit, OSDI_DESCRIPTORS, sizeof kit);
    if (!kit.name || strcmp(kit.name, KIT_NAME) != 0) {
        fprintf(stderr, KIT_TAG ": %s describes %s, not %s\n", path,
                kit.name ? kit.name : "no device", KIT_NAME);
        exit(1);
    }
    Descriptor *mine = (Descriptor *)OSDI_DESCRIPTORS;
    mine->setup_model = setup_model;
    mine->eval = eval;
    mine->load_spice_rhs_tran = load_spice_rhs_tran;
}

__attribute__((destructor)) static void report(void)
{
    fprintf(stderr, KIT_TAG ": %lu attempts, %lu restored after a rejected step, "
            "%lu restored at the end of iteration %u or later\n",
            count_attempts, count_rejected, count_iteration, restore_from);
    fflush(stderr);
}
