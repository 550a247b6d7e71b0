#ifndef RING_MULTIPLIER_HAL_H
#define RING_MULTIPLIER_HAL_H

#include <stdbool.h>
#include <stdint.h>

/* provided by the integrator, offsets relative to the block's base address.
   A read or a write returns false when the bus answers with PSLVERR. A bus
   that cannot report it returns true, and the driver then relies on reading
   back. */
bool rm_hal_read(uint32_t offset, uint32_t *value);
bool rm_hal_write(uint32_t offset, uint32_t value);

/* waits at least this many reference periods of 20 ns. It must run from a
   timer of its own, because it has to return when the reference stops. */
void rm_hal_delay(uint32_t reference_cycles);

#endif
