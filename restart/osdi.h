/* ===========================================================================
 * osdi.h  OSDI 0.4 descriptor as far as the restart library uses it
 * ===========================================================================
 * The layout follows ngspice's src/osdi/osdi.h up to load_jacobian_tran.
 */
#ifndef FENLAND_OSDI_H
#define FENLAND_OSDI_H

#include <stdint.h>

/* ---------------------------------------------------------------------------
 * Descriptor and the records its entries take
 * ------------------------------------------------------------------------- */
typedef struct {
    uint32_t flags;
    uint32_t num_errors;
    void *errors;
} InitInfo;

typedef struct {
    char **names;
    double *vals;
    char **names_str;
    char **vals_str;
} SimParas;

typedef struct {
    SimParas paras;
    double abstime;
    double *prev_solve;
    double *prev_state;
    double *next_state;
    uint32_t flags;
} SimInfo;

typedef struct {
    char *name;
    uint32_t num_nodes;
    uint32_t num_terminals;
    void *nodes;
    uint32_t num_jacobian_entries;
    void *jacobian_entries;
    uint32_t num_collapsible;
    void *collapsible;
    uint32_t collapsed_offset;
    void *noise_sources;
    uint32_t num_noise_src;
    uint32_t num_params;
    uint32_t num_instance_params;
    uint32_t num_opvars;
    void *param_opvar;
    uint32_t node_mapping_offset;
    uint32_t jacobian_ptr_resist_offset;
    uint32_t num_states;
    uint32_t state_idx_off;
    uint32_t bound_step_offset;
    uint32_t instance_size;
    uint32_t model_size;
    void *(*access)(void *, void *, uint32_t, uint32_t);
    void (*setup_model)(void *, void *, SimParas *, InitInfo *);
    void (*setup_instance)(void *, void *, void *, double, uint32_t, SimParas *, InitInfo *);
    uint32_t (*eval)(void *, void *, void *, SimInfo *);
    void (*load_noise)(void *, void *, double, double *);
    void (*load_residual_resist)(void *, void *, double *);
    void (*load_residual_react)(void *, void *, double *);
    void (*load_limit_rhs_resist)(void *, void *, double *);
    void (*load_limit_rhs_react)(void *, void *, double *);
    void (*load_spice_rhs_dc)(void *, void *, double *, double *);
    void (*load_spice_rhs_tran)(void *, void *, double *, double *, double);
    void (*load_jacobian_resist)(void *, void *);
    void (*load_jacobian_react)(void *, void *, double);
    void (*load_jacobian_tran)(void *, void *, double);
} Descriptor;

#define OSDI04_MAJOR 0
#define OSDI04_MINOR 4
#define OSDI04_DESCRIPTOR_BYTES 360
#define ANALYSIS_TRAN 8192
#define CALC_REACT_RESIDUAL 2

#endif
