// d_cosim shim for a Verilated model, after the one shipped with ngspice.
// The stock shim handles ports of at most 32 bits. This one also takes 64-bit
// and wide ports, numbers the bits of each port from its least significant
// bit, and reports every output at the first step so that no bit stays
// unknown in XSPICE.

#include <cstring>

#include "verilated.h"
#include "Vlng.h"

#include "ngspice/cmtypes.h"
#include "ngspice/cosim.h"

#ifdef WITH_TIMING
#error "the lovat shim does not support --timing"
#endif

template <typename T>
static inline unsigned bit_of(const T &value, unsigned index) {
  return static_cast<unsigned>((static_cast<uint64_t>(value) >> index) & 1u);
}

template <std::size_t N>
static inline unsigned bit_of(const VlWide<N> &value, unsigned index) {
  return (value.at(index / 32) >> (index % 32)) & 1u;
}

template <typename T>
static inline void set_bit(T &value, unsigned index, unsigned bit) {
  if (bit)
    value = static_cast<T>(value | (static_cast<T>(1) << index));
  else
    value = static_cast<T>(value & ~(static_cast<T>(1) << index));
}

template <std::size_t N>
static inline void set_bit(VlWide<N> &value, unsigned index, unsigned bit) {
  if (bit)
    value.at(index / 32) |= (1u << (index % 32));
  else
    value.at(index / 32) &= ~(1u << (index % 32));
}

// port widths
#define VL_DATA(size, name, msb, lsb, ...) + (msb) - (lsb) + 1
static const unsigned int input_bits = 0
#include "inputs.h"
    ;
static const unsigned int output_bits = 0
#include "outputs.h"
    ;
static const unsigned int inout_bits = 0
#include "inouts.h"
    ;
#undef VL_DATA

static unsigned char previous[output_bits + inout_bits + 1];
static VerilatedContext *context;

// input bit k of a port is bit lsb + k
#define VL_DATA(size, name, msb, lsb, ...)                  \
  if (index < (unsigned)((msb) - (lsb) + 1)) {              \
    set_bit(top->name, index + (lsb), value);               \
    return;                                                 \
  }                                                         \
  index -= (msb) - (lsb) + 1;

static void accept_input(struct co_info *info, unsigned int index, Digital_t *digital) {
  Vlng *top = static_cast<Vlng *>(info->handle);
  unsigned value;

  if (digital->state == UNKNOWN)
    return;
  value = digital->state == ONE ? 1 : 0;
#include "inputs.h"
#include "inouts.h"
}
#undef VL_DATA

#define VL_DATA(size, name, msb, lsb, ...)                  \
  for (unsigned k = 0; k < (unsigned)((msb) - (lsb) + 1); ++k, ++slot) { \
    unsigned char bit = (unsigned char)bit_of(top->name, k + (lsb));     \
    if (bit != previous[slot]) {                            \
      previous[slot] = bit;                                 \
      state.state = bit ? ONE : ZERO;                       \
      (*info->out_fn)(info, slot, &state);                  \
    }                                                       \
  }

static void step(struct co_info *info) {
  Digital_t state = {ZERO, STRONG};
  Vlng *top = static_cast<Vlng *>(info->handle);
  unsigned slot = 0;

  top->eval();
#include "outputs.h"
#include "inouts.h"
}
#undef VL_DATA

static void cleanup(struct co_info *info) {
  Vlng *top = static_cast<Vlng *>(info->handle);

  top->final();
  delete top;
  delete context;
  context = nullptr;
  info->handle = nullptr;
}

extern "C" void Cosim_setup(struct co_info *info) {
  Verilated::debug(0);
  context = new VerilatedContext;
  Vlng *top = new Vlng{context};

  // force a report of every output bit at the first step
  memset(previous, 2, sizeof previous);

  info->handle = top;
  info->step = step;
  info->cleanup = cleanup;
  info->in_count = input_bits;
  info->out_count = output_bits;
  info->inout_count = inout_bits;
  info->in_fn = accept_input;
  info->method = After_input;
}
