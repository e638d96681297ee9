// Verilator shim for the d_cosim code model

// vlnggen compiles this file in place of the shim that ships with ngspice.
// The stock shim frees its VerilatedContext at the end of Cosim_setup and
// never passes sim_args to Verilator, so $value$plusargs stops on a fatal
// error that deadlocks inside Verilator's own mutex.

#ifdef WITH_TIMING
#error "the logic co-simulation is built without --timing"
#endif

#include <cstdio>
#include <memory>
#include <vector>

#include "verilated.h"
#include "Vlng.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

namespace {

// count output and inout bits
#define VL_DATA(size, name, msb, lsb) +(msb) - (lsb) + 1
const unsigned int output_bits = 0
#include "outputs.h"
    ;
const unsigned int inout_bits = 0
#include "inouts.h"
    ;
const unsigned int input_bits = 0
#include "inputs.h"
    ;
#undef VL_DATA

struct Instance {
    std::unique_ptr<VerilatedContext> context;
    std::unique_ptr<Vlng> model;
    unsigned char previous[output_bits + inout_bits + 1] = {};
};

template <typename T>
void set_bit(T &port, int bit, bool value)
{
    if (value)
        port = static_cast<T>(port | (static_cast<T>(1) << bit));
    else
        port = static_cast<T>(port & ~(static_cast<T>(1) << bit));
}

template <typename T>
bool get_bit(const T &port, int bit)
{
    return (port >> bit) & 1;
}

// take one input bit, the first of each vector being its most significant
void accept_input(struct co_info *info, unsigned int index, Digital_t *value)
{
    auto *instance = static_cast<Instance *>(info->handle);
    Vlng *top = instance->model.get();
    bool high;

    if (value->state == UNKNOWN)
        return;
    high = value->state == ONE;

#define VL_DATA(size, name, msb, lsb)                   \
    if (index < (unsigned int)((msb) - (lsb) + 1)) {    \
        set_bit(top->name, (msb) - (int)index, high);   \
        return;                                         \
    }                                                   \
    index -= (msb) - (lsb) + 1;
#include "inputs.h"
#include "inouts.h"
#undef VL_DATA
}

// evaluate, then report each output bit that changed
void step(struct co_info *info)
{
    auto *instance = static_cast<Instance *>(info->handle);
    Vlng *top = instance->model.get();
    Digital_t out = {ZERO, STRONG};
    unsigned int index = 0;
    bool bit;

    top->eval();

#define VL_DATA(size, name, msb, lsb)                           \
    for (int i = (msb); i >= (lsb); --i, ++index) {             \
        bit = get_bit(top->name, i);                            \
        if (bit != (bool)instance->previous[index]) {           \
            instance->previous[index] = bit;                    \
            out.state = bit ? ONE : ZERO;                       \
            (*info->out_fn)(info, index, &out);                 \
        }                                                       \
    }
#include "outputs.h"
#include "inouts.h"
#undef VL_DATA
}

void cleanup(struct co_info *info)
{
    auto *instance = static_cast<Instance *>(info->handle);

    if (!instance)
        return;
    instance->model->final();
    std::fflush(stdout);
    delete instance;
    info->handle = nullptr;
}

} // namespace

extern "C" void Cosim_setup(struct co_info *info)
{
    auto *instance = new Instance;
    std::vector<const char *> arguments;

    // pass sim_args to Verilator behind a program name
    arguments.push_back("ilcm_cosim");
    for (unsigned int i = 0; i < info->sim_argc; ++i)
        arguments.push_back(info->sim_argv[i]);

    instance->context = std::make_unique<VerilatedContext>();
    instance->context->commandArgs(static_cast<int>(arguments.size()), arguments.data());
    instance->model = std::make_unique<Vlng>(instance->context.get());

    info->handle = instance;
    info->step = step;
    info->in_fn = accept_input;
    info->cleanup = cleanup;
    info->in_count = input_bits;
    info->out_count = output_bits;
    info->inout_count = inout_bits;
    info->method = After_input;
}
